julvane model: power-on release of the reset block on a slow supply ramp
.include ../../spice/core.spice
.include ../../spice/reset.spice

* supply and reference ramp together over 10 ms, several times the power-on hold
vdd vdd 0 dc {vdd} pwl(0 0 10m {vdd})
iref vdd iref dc 100n pwl(0 0 10m 100n)
xbias iref vbn vmid vcm vdd 0 bias

* outputs held at vmid, inside the window, so only the power-on timer acts
bouta outa 0 v=v(vmid)
boutb outb 0 v=v(vmid)
xreset vbn outa outb vmid rst vdd 0 reset

.save v(vdd) v(rst)

.control
set num_threads=1

* gmin, integration and solver as in the reset block bench; noopiter, as in the startup benches, because
* at zero supply the first operating-point iteration meets a singular matrix before gmin stepping
option gmin=1e-18 method=gear klu noopiter
tran 10u 15m 0 10u
meas tran vdd_end find v(vdd) at=15m
let half = vdd_end/2
meas tran ramp_half when v(vdd)=half rise=1
let ramp_s = 2*ramp_half
echo "ramp_s = $&ramp_s"
echo "supply_v = $&vdd_end"
meas tran release_s when v(rst)=half fall=last
echo "release_s = $&release_s"
let before = release_s - 0.2m
meas tran rst_before find v(rst) at=before
let tmp = rst_before/vdd_end
echo "rst_before_ratio = $&tmp"
meas tran rst_end find v(rst) at=15m
let tmp = rst_end/vdd_end
echo "rst_end_ratio = $&tmp"
.endc
.end
