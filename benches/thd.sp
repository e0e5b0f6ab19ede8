julvane thd: distortion of the whole channel for 5 mVpp differential at 40 Hz
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 100u {vdd})
* reference ramps with the supply, as in the startup bench
iref vdd iref pwl(0 0 100u 100n)

vp sp 0 sin(0 1.25m 40)
vn sn 0 sin(0 1.25m 40 0 0 180)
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
tran 10u 110m 0 10u
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
let vocm = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
meas tran vocm_error_mv find vocm at=110m
.endc
.end
