julvane startup_vdd: output common mode 10 ms after a 100 us supply ramp, electrodes at vdd
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 100u {vdd})
* the reference ramps with the supply, since an ideal 100 nA at zero supply let the operating point
* at t=0 land on a false state with vbn at -0.58 V (ss_cold, mismatch sample 22)
iref vdd iref pwl(0 0 100u 100n)

vp sp 0 {vdd}
vn sn 0 {vdd}
xep sp inp electrode
xen sn inn electrode
xchannel inp inn outp outn iref vmid vdd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
* single-threaded, so a rerun repeats exactly
set num_threads=1
set wr_singlescale
set wr_vecnames

* gates and wells settle through leakage only, so gmin must not stand in for it
* gear integration and steps of at most 2 us, because trapezoidal steps at a reset hold and 10 us steps
* at ff_hot landed on false solutions of the poly resistor model, whose resistance turns negative beyond
* about 1 kV. The KLU solver is used because the default one took 25 times longer at tt.
option gmin=1e-18 method=gear klu noopiter
tran 10u 10m 0 2u

let error = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
meas tran vocm_error_mv find error at=10m
let rst = v(xchannel.rst)
let supply = v(vdd)
wrdata rst_record.txt rst supply

* reset timer, reference and wells
let threshold = v(vdd)/2
* from 0.2 ms, after the ramp, since at its start rst sits a hair above half a supply still near zero
meas tran rst_fall when rst=threshold fall=1 from=0.2m
let t_release_ms = 1000*rst_fall - 0.1
echo "t_release_ms = $&t_release_ms"
meas tran rst_hold_v max rst from=0.2m to=1m
let gate_error = 1000*abs(v(xchannel.ga) - v(outn))
meas tran gate_settle_mv find gate_error at=$&rst_fall
let vcm_error = 1000*abs(v(xchannel.vcm) - v(vdd)/2)
meas tran vcm_release_mv find vcm_error at=$&rst_fall
let vmid_error = 1000*abs(v(vmid) - v(vdd)/2)
meas tran vmid_error_mv find vmid_error at=10m
meas tran vpw_v find v(xchannel.xcore.vpw) at=10m
meas tran vnw_v find v(xchannel.xcore.vnw) at=10m
.endc
.end
