core loop_cm: common-mode loop gain of the drawn core by double injection at its sense pins
.include ../../spice/core.spice

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vrst rst 0 0

* vbn from eight diode units on 100 nA, as in the bias block
iref vdd vbn 100n
xdiode1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode5 vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode6 vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode7 vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xdiode8 vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4

* the channel's network from the kit's mim units, 22 pF in and 2 pF back, inputs at ground;
* 5e11 ohm, the least gate path the channel allows, stands in for each pseudo-resistor
xcina ga 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=22 m=22
xcinb gb 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=22 m=22
xcfa ga outa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=2 m=2
xcfb gb outb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=2 m=2
rpa ga outa 5e11 noisy=0
rpb gb outb 5e11 noisy=0

xcore ga gb outa outb sensea senseb vmid vbn rst vdd 0 core
cloada outa 0 2p
cloadb outb 0 2p

vza sensea outa dc 0 ac 1
vzb senseb outb dc 0 ac 1
iza 0 outa dc 0 ac 0
izb 0 outb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vocm_op_mv = 1000*abs((v(outa) + v(outb))/2 - v(vdd)/2)
echo "vocm_op_mv = $&vocm_op_mv"
let vpw_v = v(xcore.vpw)
let vnw_v = v(xcore.vnw)
echo "vpw_v = $&vpw_v"
echo "vnw_v = $&vnw_v"

ac dec 10 0.001 100meg
let tv = -(v(outa) + v(outb))/(v(sensea) + v(senseb))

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
