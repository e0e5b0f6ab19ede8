julvane function: 40 Hz gain of the whole channel from power-up, 2 mVpp differential
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 100u {vdd})
* reference ramps with the supply, as in the startup bench
iref vdd iref pwl(0 0 100u 100n)

vp sp 0 sin(0 0.5m 40)
vn sn 0 sin(0 0.5m 40 0 0 180)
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
tran 20u 60m 0 20u
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
let vocm = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
meas tran vocm_error_mv find vocm at=60m
.endc
.end
