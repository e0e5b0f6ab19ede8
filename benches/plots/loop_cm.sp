julvane plot_loop_cm: common-mode loop gain by double injection at the dda inputs, 1 mHz to 100 MHz
.include ../../spice/core.spice
.include ../../spice/channel.spice
.include ../../spice/reset.spice
.include ../fixture.spice

vdd vdd 0 {vdd}
iref vdd iref 100n

vp sp 0 0
vn sn 0 0
xep sp inp electrode
xen sn inn electrode

* outputs cut from the dda's sense inputs at the core's sense pins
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
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rst_op_mv = 1000*abs(v(rst))
echo "rst_op_mv = $&rst_op_mv"
let vocm_op_mv = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
echo "vocm_op_mv = $&vocm_op_mv"

ac dec 10 0.001 100meg
let tv = -(v(outn) + v(outp))/(v(sensea) + v(senseb))

alter @vza[acmag] = 0
alter @vzb[acmag] = 0
alter @iza[acmag] = 1
alter @izb[acmag] = 1
ac dec 10 0.001 100meg
let forward = -(i(vza) + i(vzb))
let ix = 2 - forward

let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ix_re = real(ix)
let ix_im = imag(ix)
let iy_re = real(forward)
let iy_im = imag(forward)
wrdata loop.txt tv_re tv_im ix_re ix_im iy_re iy_im
* loop gain combined as in tools/measure.tcl, for the plot
let loop = (ac1.tv*ix - forward)/(ac1.tv*forward + ix + 2*forward)
let loop_db = db(loop)
let loop_phase_deg = 180/pi*cph(loop)
wrdata loop_gain.txt loop_db loop_phase_deg
.endc
.end
