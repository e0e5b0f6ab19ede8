julvane drift: output common mode after the supply moves across its range, once started
.include ../spice/core.spice
.include ../spice/channel.spice
.include fixture.spice

* start at the other end of the 0.55 to 0.65 V range, then move to the corner's supply over 100 ms
vdd vdd 0 pwl(0 0 100u {1.2 - vdd} 10m {1.2 - vdd} 110m {vdd})
iref vdd iref 100n

vp sp 0 0
vn sn 0 0
xep sp inp electrode
xen sn inn electrode
xchannel inp inn outp outn iref vmid vdd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
tran 50u 130m 0 50u
let error = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
meas tran vocm_before_mv find error at=10m
meas tran vocm_error_mv find error at=130m
meas tran vpw_v find v(xchannel.xcore.vpw) at=130m
.endc
.end
