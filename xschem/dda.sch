v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=outa}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=outb}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=vmid}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=vbn}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=vpw}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vnw}
C {iopin.sym} -600 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=vss}
T {input pair} -360 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -300 0 0 {name=M2A L=2 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l1 lab=stage1}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=outa}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=pairwell}
T {weak inversion, body on pairwell lifts the tail node at ss} -240 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -150 0 0 {name=M2B L=2 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} -320 -150 0 0 {name=l6 lab=outb}
C {lab_pin.sym} -280 -120 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -280 -150 0 1 {name=l8 lab=pairwell}
T {matches M2A} -240 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M1A L=2 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=vmid}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=pairwell}
T {matches M2A, vmid side} 360 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=M1B L=2 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=vmid}
C {lab_pin.sym} 320 -120 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 320 -150 0 1 {name=l16 lab=pairwell}
T {matches M2A, vmid side} 360 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 50 0 0 {name=MT0 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 20 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -320 50 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -280 80 0 1 {name=l19 lab=tail1}
C {lab_pin.sym} -280 50 0 1 {name=l20 lab=vss}
T {three in series for about 3 nA and a pair gm near 40 nS} -240 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 150 0 0 {name=MT1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l21 lab=tail1}
C {lab_pin.sym} -320 150 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} -280 180 0 1 {name=l23 lab=tail2}
C {lab_pin.sym} -280 150 0 1 {name=l24 lab=vss}
T {matches MT0} -240 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 250 0 0 {name=MT2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 220 0 1 {name=l25 lab=tail2}
C {lab_pin.sym} -320 250 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} -280 280 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -280 250 0 1 {name=l28 lab=vss}
T {matches MT0} -240 210 0 0 0.15 0.15 {}
T {mirror load} 860 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MLX L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 920 -270 0 1 {name=l31 lab=stage1}
C {lab_pin.sym} 920 -300 0 1 {name=l32 lab=pbias}
T {long L for gain, current density near that of MDRV} 960 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=MLY L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 920 -120 0 1 {name=l35 lab=mirror}
C {lab_pin.sym} 920 -150 0 1 {name=l36 lab=pbias}
T {matches MLX} 960 -190 0 0 0.15 0.15 {}
T {bias and pair well} 860 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=MNB L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 920 280 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=vss}
T {about 12 nA from vbn} 960 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=MPB L=8 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 920 130 0 1 {name=l43 lab=pbias}
C {lab_pin.sym} 920 100 0 1 {name=l44 lab=pbias}
T {diode, its gate line also biases the pmos wells below vdd} 960 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=MPR L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1520 130 0 1 {name=l47 lab=pairwell}
C {lab_pin.sym} 1520 100 0 1 {name=l48 lab=pbias}
T {about 4 nA into MNR} 1560 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=MNR L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l49 lab=pairwell}
C {lab_pin.sym} 1480 250 0 0 {name=l50 lab=pairwell}
C {lab_pin.sym} 1520 280 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l52 lab=vss}
T {low-density diode, high at ss and low at ff} 1560 210 0 0 0.15 0.15 {}
T {well driver} 2060 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=MDRV L=2 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l54 lab=stage1}
C {lab_pin.sym} 2120 -270 0 1 {name=l55 lab=vnw}
C {lab_pin.sym} 2120 -300 0 1 {name=l56 lab=pbias}
T {about 270 nA at tt, sources the p-well junction current at ff} 2160 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2120 -150 0 0 {name=RSH L=130 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2120 -180 0 1 {name=l57 lab=vnw}
C {lab_pin.sym} 2120 -120 0 1 {name=l58 lab=vpw}
C {lab_pin.sym} 2100 -150 0 0 {name=l59 lab=vss}
T {about 0.2 V from vnw down to vpw at the sink current} 2160 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -150 0 0 {name=MSH L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -180 0 1 {name=l60 lab=vnw}
C {lab_pin.sym} 2680 -150 0 0 {name=l61 lab=vnw}
C {lab_pin.sym} 2720 -120 0 1 {name=l62 lab=vpw}
C {lab_pin.sym} 2720 -150 0 1 {name=l63 lab=vpw}
T {takes over from RSH at ff and holds the split near 0.25 V} 2760 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MSK L=4 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l64 lab=vpw}
C {lab_pin.sym} 2080 0 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 2120 30 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l67 lab=vss}
T {about 2.4 times iref} 2160 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 100 0 0 {name=CC model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 70 0 1 {name=l68 lab=stage1}
C {lab_pin.sym} 2700 130 0 1 {name=l69 lab=vnw}
T {about 10 pF, G1/CC near 4 kS/F} 2740 60 0 0 0.15 0.15 {}
