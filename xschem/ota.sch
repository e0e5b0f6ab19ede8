v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter a} -40 -260 0 0 0.3 0.3 {}
T {inverter b} 360 -260 0 0 0.3 0.3 {}
T {reset switches} 760 -260 0 0 0.3 0.3 {}
T {rst is lifted to about 2 vdd during the hold, so the switch settles its gate within the timer at fs, 0 C, 0.55 V} 860 -180 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=ga}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=gb}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=outa}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=outb}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vpw}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vnw}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=rst}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPA L=2.6 W=138 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1.5x the NMOS width centres the trip point with the wells at their tt bias} 60 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=ga}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=outa}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vnw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNA L=2.6 W=92 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {gate area of 240 um2 for flicker noise, W/L of 35 for about 0.5 uA at tt, deep in weak inversion} 60 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=outa}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ga}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vpw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MPB L=2.6 W=138 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MPA} 460 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=gb}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=outb}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=vnw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MNB L=2.6 W=92 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches MNA} 460 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=outb}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=gb}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vpw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=MSA L=2 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {narrow and long so that its off channel stays far above the pseudo-resistor at ff_hot, driven from the bootstrapped rst, body on the output side in a p-well of its own} 860 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -130 0 1 {name=l17 lab=outa}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 820 -70 0 1 {name=l19 lab=ga}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=outa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MSB L=2 W=0.42 nf=1 mult=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches MSA} 860 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=outb}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 820 130 0 1 {name=l23 lab=gb}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=outb}
