julvane loop_dm: differential loop gain by double injection at the ota inputs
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

* the channel's blocks with each gate net cut between the network (x) and the ota (y)
xfrontend inp inn gxa gxb outn outp frontend
xcore gya gyb outn outp outn outp vcm vbn rst vdd 0 core
xbias iref vbn vmid vcm vdd 0 bias
xreset vbn outn outp vmid rst vdd 0 reset
cloadp outp 0 2p
cloadn outn 0 2p


vza gya gxa dc 0 ac 1
vzb gyb gxb dc 0 ac 1 180
iza 0 gxa dc 0 ac 0
izb 0 gxb dc 0 ac 0 180

.control
* single-threaded, so a rerun repeats exactly
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rst_op_mv = 1000*abs(v(rst))
echo "rst_op_mv = $&rst_op_mv"
let vpw_v = v(xcore.vpw)
echo "vpw_v = $&vpw_v"

ac dec 10 0.01 100meg
let tv = -(v(gxa) - v(gxb))/(v(gya) - v(gyb))

alter @vza[acmag] = 0
alter @vzb[acmag] = 0
alter @iza[acmag] = 1
alter @izb[acmag] = 1
ac dec 10 0.01 100meg
* injected 2 A differential; current into the ota side is minus the current through vz
let forward = -(i(vza) - i(vzb))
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
