julvane model: resistance from each gate to its output at the operating point, gmin 1e-18
.include ../../spice/core.spice
.param dv=0

* the gate path bench's method without its floating-gate offset run, whose operating point
* does not converge at ss_cold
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
xcore ga gb outa outb outa outb vmid vbn rst vdd vss core

* outputs held at mid-supply, gates driven through the sense resistors
vouta outa vss {vdd/2}
voutb outb vss {vdd/2}
xpa ga outa pseudores
xpb gb outb pseudores
vdrivea drivea vss {vdd/2+dv}
vdriveb driveb vss {vdd/2+dv}
rsensea drivea ga 1e12 noisy=0
rsenseb driveb gb 1e12 noisy=0

.control
set num_threads=1

* a failed operating point must stop the run, not turn into a transient one
optran 1 1 1 0 1 0

* gmin goes back to 1e-12 S on every reset, and at 1e-12 S it would set the path itself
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

let r_a = ( $va_p - $va_m )/( $ia_p - $ia_m )
let r_b = ( $vb_p - $vb_m )/( $ib_p - $ib_m )
echo "gmin_s = 1e-18"
echo "r_gate_a_ohm = $&r_a"
echo "r_gate_b_ohm = $&r_b"
.endc
.end
