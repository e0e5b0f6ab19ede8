julvane swing: output common mode with 134 mV of differential output
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

.param step=0.014
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
* the reference ramps with the supply, as in the startup bench
iref vdd iref dc 100n pwl(0 0 100u 100n)

* electrode step at 30 ms, sized from the 40 Hz gain
vp sp 0 dc 0 ac 0.5 pwl(0 0 30m 0 30.1m {step/2})
vn sn 0 dc 0 ac 0.5 180 pwl(0 0 30m 0 30.1m {-step/2})
xep sp inp electrode
xen sn inn electrode
xchannel inp inn outp outn iref vmid vdd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
* single-threaded, so a rerun repeats exactly
set num_threads=1
ac lin 1 40 40
let gain = mag(v(outp) - v(outn))
let step = 0.134/gain
echo "gain_40hz = $&gain"
alterparam step = $&step
reset

* the gates hold their charge through leakage only, so gmin must not stand in for it
* gear integration, because a trapezoidal step at a reset hold once landed on a false solution of the
* poly resistor model, whose resistance turns negative beyond about 1 kV. The KLU solver is used because
* the default one took 25 times longer at tt with the reset block's nodes near 1e-30 V.
option gmin=1e-18 method=gear klu noopiter
tran 20u 45m 0 20u
let difference = 1000*(v(outp) - v(outn))
let error = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
meas tran vdiff_mv find difference at=45m
meas tran error_at_end find error at=45m
* the figure stands only where the differential output is within 20% of 134 mV
if (vdiff_mv gt 107) & (vdiff_mv lt 161)
  echo "vocm_error_mv = $&error_at_end"
else
  echo "swing off target: $&vdiff_mv mV of differential output"
end
meas tran vocm_before_mv find error at=30m
.endc
.end
