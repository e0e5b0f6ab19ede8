v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode} -40 -260 0 0 0.3 0.3 {}
T {mid-supply dividers: vmid for the reset block and the next stage, vcm for the dda alone} 360 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vbn}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vmid}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_generic_m1.sym} 0 -120 0 0 {name=R1 W=1 L=1 model=res_generic_m1 mult=1}
T {metal strap, joins iref and vbn into one node} 20 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -150 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 0 -90 0 1 {name=l2 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 400 0 0 {name=MNREF1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -340 370 0 1 {name=l100 lab=vbn}
C {lab_pin.sym} -380 400 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} -340 430 0 1 {name=l102 lab=vss}
C {lab_pin.sym} -340 400 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 400 0 0 {name=MNREF2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 370 0 1 {name=l104 lab=vbn}
C {lab_pin.sym} -260 400 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} -220 430 0 1 {name=l106 lab=vss}
C {lab_pin.sym} -220 400 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 400 0 0 {name=MNREF3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 370 0 1 {name=l108 lab=vbn}
C {lab_pin.sym} -140 400 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} -100 430 0 1 {name=l110 lab=vss}
C {lab_pin.sym} -100 400 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNREF4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l112 lab=vbn}
C {lab_pin.sym} -20 400 0 0 {name=l113 lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 400 0 0 {name=MNREF5 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 370 0 1 {name=l116 lab=vbn}
C {lab_pin.sym} 100 400 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 140 430 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 140 400 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 400 0 0 {name=MNREF6 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l120 lab=vbn}
C {lab_pin.sym} 220 400 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 260 430 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 260 400 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 400 0 0 {name=MNREF7 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l124 lab=vbn}
C {lab_pin.sym} 340 400 0 0 {name=l125 lab=vbn}
C {lab_pin.sym} 380 430 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=MNREF8 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l128 lab=vbn}
C {lab_pin.sym} 460 400 0 0 {name=l129 lab=vbn}
C {lab_pin.sym} 500 430 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 500 400 0 1 {name=l131 lab=vss}
T {eight units of W=4 L=4 in parallel, 12.5 nA each at 100 nA, deep in weak inversion so vbn leaves 150 mV for the iref source at 0.55 V and 0 C. Every mirror from vbn is built of the same unit} -360 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MPTOP L=6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 1/6 holds this divider near 30 nA at ff_hot, and LVT still settles vmid under the reset block's gates before the release at ss_cold} 460 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l8 lab=vmid}
C {lab_pin.sym} 420 -70 0 1 {name=l9 lab=vmid}
C {lab_pin.sym} 420 -100 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MPBOT L=6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MPTOP, its own n-well at vmid keeps VSB = 0} 460 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 1 {name=l11 lab=vmid}
C {lab_pin.sym} 380 100 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 420 130 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l14 lab=vmid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=MPTOPC L=3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 1/3 settles vcm within 5 mV of vdd/2 by the power-on release at ss_cold, where L=12 left it 21 mV off, for 68 nA at ff_hot. It is kept for the dda alone, because a gate that follows the outputs (a reset pair, the next stage) would move the loop reference and close a second, positive common-mode loop through vmid} 1060 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -130 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l208 lab=vcm}
C {lab_pin.sym} 1020 -70 0 1 {name=l209 lab=vcm}
C {lab_pin.sym} 1020 -100 0 1 {name=l210 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=MPBOTC L=3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MPTOPC, its own n-well at vcm keeps VSB = 0} 1060 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 70 0 1 {name=l211 lab=vcm}
C {lab_pin.sym} 980 100 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 1020 130 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l214 lab=vcm}
