julvane plot_startup: outputs, common mode and rst over 10 ms from a 100 us supply ramp, electrodes at 0 V
.include ../../spice/core.spice
.include ../../spice/channel.spice
.include ../../spice/reset.spice
.include ../fixture.spice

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
set num_threads=1
set wr_singlescale
set wr_vecnames

* gmin, integration, solver and step as in the startup bench, for the reasons given there
option gmin=1e-18 method=gear klu noopiter
tran 10u 10m 0 2u
let outp = v(outp)
let outn = v(outn)
let vocm = (v(outp) + v(outn))/2
let half = v(vdd)/2
let rst = v(xchannel.rst)
let supply = v(vdd)
wrdata startup.txt outp outn vocm half rst supply

let threshold = v(vdd)/2
meas tran rst_fall when rst=threshold fall=1 from=0.2m
let t_release_ms = 1000*rst_fall
echo "t_release_ms = $&t_release_ms"
let error = 1000*(vocm - half)
meas tran vocm_error_mv find error at=10m
.endc
.end
