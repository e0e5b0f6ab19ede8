julvane recovery: time back to the linear range after a 300 mV differential electrode step
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 100u {vdd})
* reference ramps with the supply, as in the startup bench
iref vdd iref pwl(0 0 100u 100n)

* electrode pop at 20 ms
vp sp 0 pwl(0 0 20m 0 20.01m 0.15)
vn sn 0 pwl(0 0 20m 0 20.01m -0.15)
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

* the gates recover through the reset switches and leakage only, so gmin must not stand in for it
* gear integration, because a trapezoidal step at a reset hold once landed on a false solution of the
* poly resistor model, whose resistance turns negative beyond about 1 kV. The KLU solver is used because
* the default one took 25 times longer at tt with the reset block's nodes near 1e-30 V.
option gmin=1e-18 method=gear klu noopiter
tran 20u 90m 0 20u
let outp = v(outp)
let outn = v(outn)
let supply = v(vdd)
wrdata outputs.txt outp outn supply
let rst = v(xchannel.rst)
wrdata rst_step.txt rst supply
.endc
.end
