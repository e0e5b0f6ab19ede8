julvane drift: output common mode after the supply moves from 0.60 V to the corner's, once started
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

* start at 0.60 V, then move to the corner's supply between 10 and 110 ms
.param start=0.6
vdd vdd 0 pwl(0 0 100u {start} 10m {start} 110m {vdd})
* reference ramps with the supply, as in the startup bench
iref vdd iref pwl(0 0 100u 100n)

vp sp 0 0
vn sn 0 0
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

* gear integration, because a trapezoidal step at a reset hold once landed on a false solution of the
* poly resistor model, whose resistance turns negative beyond about 1 kV. The KLU solver is used because
* the default one took 25 times longer at tt with the reset block's nodes near 1e-30 V.
option gmin=1e-18 method=gear klu noopiter
* steps of at most 20 us, since at 50 us ff_hot mismatch sample 18 stopped on a step too small at a hold
tran 50u 150m 0 20u

let error = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
meas tran vocm_error_mv find error at=130m
let rst = v(xchannel.rst)
let supply = v(vdd)
wrdata rst_record.txt rst supply

let threshold = v(vdd)/2
meas tran rst_fall when rst=threshold fall=1 from=0.2m
let t_release_ms = 1000*rst_fall - 0.1
echo "t_release_ms = $&t_release_ms"
meas tran vpw_v find v(xchannel.xcore.vpw) at=130m
meas tran vnw_v find v(xchannel.xcore.vnw) at=130m
.endc
.end
