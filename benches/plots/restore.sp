julvane plot_restore: outputs and rst through a 300 mV differential electrode step at 20 ms
.include ../../spice/core.spice
.include ../../spice/channel.spice
.include ../../spice/reset.spice
.include ../fixture.spice

vdd vdd 0 pwl(0 0 100u {vdd})
* reference ramps with the supply, as in the startup bench
iref vdd iref pwl(0 0 100u 100n)

vp sp 0 pwl(0 0 20m 0 20.01m 0.15)
vn sn 0 pwl(0 0 20m 0 20.01m -0.15)
xep sp inp electrode
xen sn inn electrode
xchannel inp inn outp outn iref vmid vdd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gmin, integration and solver as in the recovery bench, for the reasons given there
option gmin=1e-18 method=gear klu noopiter
tran 20u 90m 0 20u
let outp = v(outp)
let outn = v(outn)
let rst = v(xchannel.rst)
let supply = v(vdd)
wrdata outputs.txt outp outn rst supply
.endc
.end
