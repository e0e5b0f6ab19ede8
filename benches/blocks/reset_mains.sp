reset block: 50 Hz common mode of 1.5 times the window at its inputs, 200 ms from power-up
.include ../../spice/reset.spice

vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})

.subckt unit d g s
xm d g s s sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.ends
iref vdd vbn dc 100n pwl(0 0 100u 100n)
xdiode1 vbn vbn 0 unit
xdiode2 vbn vbn 0 unit
xdiode3 vbn vbn 0 unit
xdiode4 vbn vbn 0 unit
xdiode5 vbn vbn 0 unit
xdiode6 vbn vbn 0 unit
xdiode7 vbn vbn 0 unit
xdiode8 vbn vbn 0 unit

* 37.5 mV peak is 1.5 times the widest window that the reset is allowed, 25 mV
emid vmid 0 vdd 0 0.5
vcm cm 0 sin(0 37.5m 50)
bouta outa 0 v=v(vmid)+v(cm)
boutb outb 0 v=v(vmid)+v(cm)

xdut vbn outa outb vmid rst vdd 0 reset

xota ga gb outa outb vpw vnw rst vdd 0 ota
vpw vpw 0 0.15
vnw vnw vdd -0.2
vzero zero 0 0
xcga ga zero sky130_fd_pr__cap_mim_m3_1 W=110 L=110 MF=1
xcgb gb zero sky130_fd_pr__cap_mim_m3_1 W=110 L=110 MF=1

.save v(vdd) v(rst) v(cm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option gmin=1e-18 method=gear klu
tran 20u 205m 0 20u
let rst = v(rst)
let supply = v(vdd)
wrdata rst_mains.txt rst supply
meas tran cm_peak_mv max v(cm)
let cm_peak_mv = 1000*cm_peak_mv
echo "cm_peak_mv = $&cm_peak_mv"
.endc
.end
