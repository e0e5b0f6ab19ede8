pseudo-resistor against the voltage across it, gmin 1e-18
.param dv=0
.param rsense=1e12

* channel orientation: b on the driven output, a on the gate side
xdut a b pseudores
vb b 0 {vdd/2}
va drive 0 {vdd/2+dv} ac 1
rsense drive a {rsense} noisy=0

* corner temperature as a node voltage, for the 4kT/R floor
* junction leakage sets most of this conductance and the kit's junctions carry no noise, so .noise reads far below 4kT/R.
btemp celsius 0 v=temper

.control
set num_threads=1

* a failed operating point must stop the run, not turn into a transient one
optran 1 1 1 0 1 0

* dc points
* gmin goes back to 1e-12 S on every reset, which alone would read as a 1e12 ohm element.
* the current is taken across rsense because a source branch current is only good to about 1e-18 A.
* the small steps are 5 mV, since the solver leaves about 1e-19 A of error in the current.
alterparam dv=-0.02
reset
option gmin=1e-18 reltol=1e-4
op
let tmp = (v(drive) - v(a))/@rsense[resistance]
set i_m20 = $&tmp
let tmp = v(a) - v(b)
set v_m20 = $&tmp

alterparam dv=-0.005
reset
option gmin=1e-18 reltol=1e-4
op
let tmp = (v(drive) - v(a))/@rsense[resistance]
set i_m5 = $&tmp
let tmp = v(a) - v(b)
set v_m5 = $&tmp

alterparam dv=0.005
reset
option gmin=1e-18 reltol=1e-4
op
let tmp = (v(drive) - v(a))/@rsense[resistance]
set i_p5 = $&tmp
let tmp = v(a) - v(b)
set v_p5 = $&tmp

alterparam dv=0.02
reset
option gmin=1e-18 reltol=1e-4
op
let tmp = (v(drive) - v(a))/@rsense[resistance]
set i_p20 = $&tmp
let tmp = v(a) - v(b)
set v_p20 = $&tmp

alterparam dv=0
reset
option gmin=1e-18 reltol=1e-4
op
let tmp = (v(drive) - v(a))/@rsense[resistance]
set i_0 = $&tmp
let tmp = v(a) - v(b)
set v_0 = $&tmp
let tmp = v(celsius) + 273.15
set kelvin = $&tmp

* linearized conductance and noise at dv = 0
ac dec 1 1m 1m
let tmp = 1/real(((v(drive) - v(a))/@rsense[resistance])/(v(a) - v(b)))
set r_ac = $&tmp
noise v(a) va lin 2 1 2
setplot previous
let tmp = onoise_spectrum[0]/@rsense[resistance]
set in_1hz = $&tmp

let r_small_gohm = ( $v_p5 - $v_m5 )/( $i_p5 - $i_m5 )/1e9
let r_20mv_gohm = ( $v_p20 - $v_0 )/( $i_p20 - $i_0 )/1e9
let r_m20mv_gohm = ( $v_m20 - $v_0 )/( $i_m20 - $i_0 )/1e9
let r_ac_gohm = $r_ac/1e9
let in_1hz_fa = 1e15*$in_1hz
let in_thermal_fa = 1e15*sqrt(4*1.380649e-23*$kelvin/$r_ac)
echo "gmin_s = 1e-18"
echo "r_small_gohm = $&r_small_gohm"
echo "r_20mv_gohm = $&r_20mv_gohm"
echo "r_m20mv_gohm = $&r_m20mv_gohm"
echo "r_ac_gohm = $&r_ac_gohm"
echo "in_1hz_fa = $&in_1hz_fa"
echo "in_thermal_fa = $&in_thermal_fa"
.endc
.end
