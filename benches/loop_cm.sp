julvane loop_cm: common-mode loop gain by double injection at the dda inputs
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

vdd vdd 0 {vdd}
iref vdd iref 100n

vp sp 0 0
vn sn 0 0
xep sp inp electrode
xen sn inn electrode

* each output cut from the dda's sense input at the core's sense pins
xfrontend inp inn ga gb outn outp frontend
xcore ga gb outn outp sensea senseb vcm vbn rst vdd 0 core
xbias iref vbn vmid vcm vdd 0 bias
xreset vbn outn outp vmid rst vdd 0 reset
cloadp outp 0 2p
cloadn outn 0 2p


vza sensea outn dc 0 ac 1
vzb senseb outp dc 0 ac 1
iza 0 outn dc 0 ac 0
izb 0 outp dc 0 ac 0

.control
* single-threaded, so a rerun repeats exactly
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rst_op_mv = 1000*abs(v(rst))
echo "rst_op_mv = $&rst_op_mv"
let vpw_v = v(xcore.vpw)
let vnw_v = v(xcore.vnw)
let vocm_op_mv = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
echo "vpw_v = $&vpw_v"
echo "vnw_v = $&vnw_v"
echo "vocm_op_mv = $&vocm_op_mv"

ac dec 10 0.001 100meg
let tv = -(v(outn) + v(outp))/(v(sensea) + v(senseb))

alter @vza[acmag] = 0
alter @vzb[acmag] = 0
alter @iza[acmag] = 1
alter @izb[acmag] = 1
ac dec 10 0.001 100meg
* injected 2 A common mode; current into the dda side is minus the current through vz
let forward = -(i(vza) + i(vzb))
let ix = 2 - forward

let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ix_re = real(ix)
let ix_im = imag(ix)
let iy_re = real(forward)
let iy_im = imag(forward)
wrdata loop.txt tv_re tv_im ix_re ix_im iy_re iy_im
.endc
.end
