julvane gatepath: resistance from each gate to its output at the operating point, gmin 1e-18
.include ../spice/core.spice
.param dv=0
.param rsense=1e12
.param rgate={rsense}

vss vss 0 0
vdd vdd vss {vdd}
vrst rst vss 0
vmid vmid vss {vdd/2}
iref vdd vbn 100n
xdiode1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode2 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode3 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode4 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode5 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode6 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode7 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode8 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
* with the outputs held, the dda leaves the wells where its offset puts them, which the gates do not see
xcore ga gb outa outb outa outb vmid vbn rst vdd vss core

* outputs held at mid-supply, gates driven through the sense resistors
vouta outa vss {vdd/2}
voutb outb vss {vdd/2}
xpa ga outa pseudores
xpb gb outb pseudores
vdrivea drivea vss {vdd/2+dv} ac 1
vdriveb driveb vss {vdd/2+dv} ac 1
rsensea drivea ga {rgate} noisy=0
rsenseb driveb gb {rgate} noisy=0

* pseudo-resistor alone at the same bias
vlone outl vss {vdd/2}
xlone gl outl pseudores
vdrivel drivel vss {vdd/2+dv} ac 1
rsensel drivel gl {rsense} noisy=0

btemp celsius 0 v=temper

.control
set num_threads=1

* a failed operating point must stop the run, not turn into a transient one
optran 1 1 1 0 1 0

* gmin goes back to 1e-12 S on every reset, and at 1e-12 S it would set the path itself.
* linearized resistances at the operating point, as a check on the steps
reset
option gmin=1e-18 reltol=1e-4
op
let tmp = abs(v(rst) - v(vss))
set rst_0 = $&tmp
ac lin 1 1m 1m
let gate_path_ac_ohm = 1/real(((v(drivea) - v(ga))/@rsensea[resistance])/(v(ga) - v(outa)))
let r_pseudores_ac_ohm = 1/real(((v(drivel) - v(gl))/@rsensel[resistance])/(v(gl) - v(outl)))
set path_ac = "$&gate_path_ac_ohm"
set lone_ac = "$&r_pseudores_ac_ohm"

* steps either side of the operating point
* the current is read across the sense resistors, since a source branch current is only good to about 1e-18 A.
* the steps are 5 mV, because the solver leaves about 1e-19 A of error in the gate current, which at 1 mV
* and ss_cold is a tenth of the signal, while 5 mV bends the junction's exponential by under 0.5 %.
alterparam dv=-5m
reset
option gmin=1e-18 reltol=1e-4
op
let tmp = v(ga) - v(outa)
set va_m = $&tmp
let tmp = (v(drivea) - v(ga))/@rsensea[resistance]
set ia_m = $&tmp
let tmp = v(gb) - v(outb)
set vb_m = $&tmp
let tmp = (v(driveb) - v(gb))/@rsenseb[resistance]
set ib_m = $&tmp
let tmp = v(gl) - v(outl)
set vl_m = $&tmp
let tmp = (v(drivel) - v(gl))/@rsensel[resistance]
set il_m = $&tmp
let tmp = abs(v(rst) - v(vss))
set rst_m = $&tmp

alterparam dv=5m
reset
option gmin=1e-18 reltol=1e-4
op
let tmp = v(ga) - v(outa)
set va_p = $&tmp
let tmp = (v(drivea) - v(ga))/@rsensea[resistance]
set ia_p = $&tmp
let tmp = v(gb) - v(outb)
set vb_p = $&tmp
let tmp = (v(driveb) - v(gb))/@rsenseb[resistance]
set ib_p = $&tmp
let tmp = v(gl) - v(outl)
set vl_p = $&tmp
let tmp = (v(drivel) - v(gl))/@rsensel[resistance]
set il_p = $&tmp
let tmp = abs(v(rst) - v(vss))
set rst_p = $&tmp

* gates left floating for the offset
alterparam dv=0
alterparam rgate=1e30
reset
option gmin=1e-18 reltol=1e-4
op
let offset_a = v(ga) - v(outa)
let offset_b = v(gb) - v(outb)
let gate_offset_mv = 1000*(abs(offset_a) + abs(offset_b) + abs(abs(offset_a) - abs(offset_b)))/2
* rst summed over every operating point
let rst_mv = 1000*(abs(v(rst) - v(vss)) + $rst_0 + $rst_m + $rst_p)
let kelvin = v(celsius) + 273.15

* resistances
let r_a = ( $va_p - $va_m )/( $ia_p - $ia_m )
let r_b = ( $vb_p - $vb_m )/( $ib_p - $ib_m )
let r_pseudores_ohm = ( $vl_p - $vl_m )/( $il_p - $il_m )
let gate_path_ohm = (r_a + r_b - abs(r_a - r_b))/2
* the ota share of the path, open switch and inverter gate together
let r_switch_ohm = 1/(1/r_a - 1/r_pseudores_ohm)

* high-pass corner with Cf, and the feedback noise of both halves through Cin over 1 to 200 Hz
* the kit's junctions are noiseless, so .noise leaves this out; it is taken as 4kT/R.
let cf = 2e-12
let cin = 22e-12
let f_high_pass_hz = 1/(2*pi*gate_path_ohm*cf)
let band = 1/1 - 1/200
let density = 4*1.380649e-23*kelvin*(1/r_a + 1/r_b)/(2*pi*cin)^2
let feedback_noise_uvrms = 1e6*sqrt(density*band)

echo "gmin_s = 1e-18"
echo "rst_mv = $&rst_mv"
echo "gate_path_ohm = $&gate_path_ohm"
echo "r_pseudores_ohm = $&r_pseudores_ohm"
echo "r_switch_ohm = $&r_switch_ohm"
echo "gate_path_ac_ohm = $path_ac"
echo "r_pseudores_ac_ohm = $lone_ac"
echo "f_high_pass_hz = $&f_high_pass_hz"
echo "feedback_noise_uvrms = $&feedback_noise_uvrms"
echo "gate_offset_mv = $&gate_offset_mv"
.endc
.end
