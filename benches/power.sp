julvane power: supply power averaged over 10 ms once settled, iref included
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 100u {vdd})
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
tran 20u 15m 0 20u
let supply = -1e6*v(vdd)*i(vdd)
meas tran power_uw avg supply from=5m to=15m
.endc
.end
