pseudo-resistor against the voltage across it

.param dv=0
xdut a b pseudores
va a 0 {vdd/2}
vb drive 0 {vdd/2+dv} ac 1
rsense drive b 1e8 noisy=0

* corner temperature as a node voltage, for the 4kT/R floor
* junction leakage sets most of this conductance and the kit's junctions carry no noise, so .noise reads far below 4kT/R.
btemp celsius 0 v=temper

* gmin sits across every junction, so the default 1e-12 S alone would read as a 1e12 ohm element.
* the current is taken across rsense because a source branch current is only good to about 1e-18 A.
.option gmin=1e-18 abstol=1e-20

.control
set num_threads=1

* dc points
alterparam dv=-0.02
reset
op
let tmp = (v(drive) - v(b))/1e8
set i_m20 = $&tmp
let tmp = v(b) - v(a)
set v_m20 = $&tmp

alterparam dv=-0.001
reset
op
let tmp = (v(drive) - v(b))/1e8
set i_m1 = $&tmp
let tmp = v(b) - v(a)
set v_m1 = $&tmp

alterparam dv=0.001
reset
op
let tmp = (v(drive) - v(b))/1e8
set i_p1 = $&tmp
let tmp = v(b) - v(a)
set v_p1 = $&tmp

alterparam dv=0.02
reset
op
let tmp = (v(drive) - v(b))/1e8
set i_p20 = $&tmp
let tmp = v(b) - v(a)
set v_p20 = $&tmp

alterparam dv=0
reset
op
let tmp = (v(drive) - v(b))/1e8
set i_0 = $&tmp
let tmp = v(b) - v(a)
set v_0 = $&tmp
let tmp = v(celsius) + 273.15
set kelvin = $&tmp

* linearized conductance and noise at dv = 0
ac dec 1 1m 1m
let tmp = 1/real((v(drive) - v(b))/1e8/v(b))
set r_ac = $&tmp
noise v(b) vb lin 2 1 2
setplot previous
let tmp = onoise_spectrum[0]/1e8
set in_1hz = $&tmp

let r_small_gohm = ( $v_p1 - $v_m1 )/( $i_p1 - $i_m1 )/1e9
let r_20mv_gohm = ( $v_p20 - $v_0 )/( $i_p20 - $i_0 )/1e9
let r_m20mv_gohm = ( $v_m20 - $v_0 )/( $i_m20 - $i_0 )/1e9
let r_ac_gohm = $r_ac/1e9
let in_1hz_fa = 1e15*$in_1hz
let in_thermal_fa = 1e15*sqrt(4*1.380649e-23*$kelvin/$r_ac)
echo "r_small_gohm = $&r_small_gohm"
echo "r_20mv_gohm = $&r_20mv_gohm"
echo "r_m20mv_gohm = $&r_m20mv_gohm"
echo "r_ac_gohm = $&r_ac_gohm"
echo "in_1hz_fa = $&in_1hz_fa"
echo "in_thermal_fa = $&in_thermal_fa"
.endc
.end
