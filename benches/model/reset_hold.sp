julvane model: power-on hold of the reset block after a 100 us supply ramp
.include ../../spice/core.spice

vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
* reference ramps with the supply, as in the startup bench
iref vdd iref dc 100n pwl(0 0 100u 100n)
xbias iref vbn vmid vcm vdd 0 bias

* outputs held at vmid, inside the re-fire window, so only the power-on timer acts
bouta outa 0 v=v(vmid)
boutb outb 0 v=v(vmid)
xreset vbn outa outb vmid rst vdd 0 reset

.save v(vdd) v(rst)

.control
set num_threads=1

* gmin, integration and solver as in the reset block bench, whose hold steps once landed on a false
* solution of the poly resistor model under trapezoidal integration
option gmin=1e-18 method=gear klu
tran 10u 4m 0 10u
meas tran vdd_end find v(vdd) at=4m
let half = vdd_end/2
meas tran rst_after_ramp find v(rst) at=200u
meas tran t_fall when v(rst)=half fall=1 td=100u
let tmp = rst_after_ramp/vdd_end
echo "rst_after_ramp_ratio = $&tmp"
let tmp = t_fall - 100u
echo "t_hold_s = $&tmp"
meas tran rst_end find v(rst) at=4m
let tmp = rst_end/vdd_end
echo "rst_end_ratio = $&tmp"
.endc
.end
