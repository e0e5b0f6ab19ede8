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
T {sense pairs} -360 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -300 0 0 {name=MSENSEA L=2 W=72 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l1 lab=stage1}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=outa}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=taila}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=pairwell}
T {pair A, outa side, body on pairwell (own p-well over deep n-well). W/L 36 in weak inversion keeps the tail at 4 UT at ss_cold, area for offset} -240 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -150 0 0 {name=MSENSEAREF L=2 W=72 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l5 lab=mirror}
C {lab_pin.sym} -320 -150 0 0 {name=l6 lab=vmid}
C {lab_pin.sym} -280 -120 0 1 {name=l7 lab=taila}
C {lab_pin.sym} -280 -150 0 1 {name=l8 lab=pairwell}
T {pair A, vmid side, matches MSENSEA} -240 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=MSENSEB L=2 W=72 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=stage1}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=outb}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=tailb}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=pairwell}
T {pair B, outb side, matches MSENSEA} 360 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=MSENSEBREF L=2 W=72 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=vmid}
C {lab_pin.sym} 320 -120 0 1 {name=l15 lab=tailb}
C {lab_pin.sym} 320 -150 0 1 {name=l16 lab=pairwell}
T {pair B, vmid side, matches MSENSEA} 360 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 50 0 0 {name=MTAILA L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 20 0 1 {name=l17 lab=taila}
C {lab_pin.sym} -320 50 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -280 80 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -280 50 0 1 {name=l20 lab=vss}
T {one vbn unit, 12.5 nA} -240 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 50 0 0 {name=MTAILB L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l21 lab=tailb}
C {lab_pin.sym} 280 50 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 320 80 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 50 0 1 {name=l24 lab=vss}
T {one vbn unit, 12.5 nA} 360 10 0 0 0.15 0.15 {}
T {folded load} 860 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MLOADX L=4 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 920 -270 0 1 {name=l27 lab=stage1}
C {lab_pin.sym} 920 -300 0 1 {name=l28 lab=vdd}
T {twice MPBIAS, 25 nA, so the mirror keeps 12.5 nA} 960 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=MLOADY L=4 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 920 -120 0 1 {name=l31 lab=mirror}
C {lab_pin.sym} 920 -150 0 1 {name=l32 lab=vdd}
T {matches MLOADX} 960 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MMIRY L=20 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=vss}
T {W/L 1/8 lifts stage1 and mirror above the pair sources at ff_hot, long for matching} 960 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 150 0 0 {name=MMIRX L=20 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l37 lab=stage1}
C {lab_pin.sym} 880 150 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 920 180 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 150 0 1 {name=l40 lab=vss}
T {matches MMIRY} 960 110 0 0 0.15 0.15 {}
T {bias and pair well} 1460 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -150 0 0 {name=MBIAS L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 1480 -150 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1520 -120 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 -150 0 1 {name=l44 lab=vss}
T {one vbn unit, 12.5 nA} 1560 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MPBIAS L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1520 -270 0 1 {name=l47 lab=pbias}
C {lab_pin.sym} 1520 -300 0 1 {name=l48 lab=vdd}
T {W/L 4 keeps pbias 4 UT above vss at ss_cold} 1560 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MWELLSRC L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1520 30 0 1 {name=l51 lab=pairwell}
C {lab_pin.sym} 1520 0 0 1 {name=l52 lab=vdd}
T {matches MPBIAS, 12.5 nA} 1560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 150 0 0 {name=MWELL L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l53 lab=pairwell}
C {lab_pin.sym} 1480 150 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1520 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 150 0 1 {name=l56 lab=pairwell}
T {pairwell sits one PMOS VSG above vss, high at ss_cold and low at ff_hot, so the pair sources move less than the fold} 1560 110 0 0 0.15 0.15 {}
T {well driver} 2060 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -150 0 0 {name=MDRV L=20 W=40 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 1 {name=l57 lab=vnw}
C {lab_pin.sym} 2080 -150 0 0 {name=l58 lab=stage1}
C {lab_pin.sym} 2120 -120 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2120 -150 0 1 {name=l60 lab=vss}
T {fingers of the MMIRY width, current density near MMIRY so stage1 sits at the mirror voltage} 2160 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=MPULL L=4 W=256 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 2120 -270 0 1 {name=l63 lab=vnw}
C {lab_pin.sym} 2120 -300 0 1 {name=l64 lab=vdd}
T {sixteen times MPBIAS, 200 nA, well above the divider current} 2160 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2700 -150 0 0 {name=R1 L=500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -180 0 1 {name=l65 lab=vnw}
C {lab_pin.sym} 2700 -120 0 1 {name=l66 lab=vpw}
C {lab_pin.sym} 2680 -150 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2900 -150 0 0 {name=R2 L=1500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -180 0 1 {name=l68 lab=vpw}
C {lab_pin.sym} 2900 -120 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2880 -150 0 0 {name=l70 lab=vss}
T {R2 three times R1, vpw at three quarters of vnw, about 11 Mohm in all. R2 is one resistor rather than three units in series, because transients landed on false solutions of thousands of volts at the taps between units, which only the poly resistor model held} 2700 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 100 0 0 {name=CC1 model=cap_mim_m3_1 W=118 L=118 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 70 0 1 {name=l77 lab=zero}
C {lab_pin.sym} 2700 130 0 1 {name=l78 lab=vnw}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2900 100 0 0 {name=CC2 model=cap_mim_m3_2 W=118 L=118 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 70 0 1 {name=l79 lab=vnw}
C {lab_pin.sym} 2900 130 0 1 {name=l80 lab=zero}
T {CC1 and CC2 stacked on one footprint, about 56 pF in all. CC2 is turned over, so both have metal4 on zero. They set the dominant pole of the common-mode loop} 2740 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2700 300 0 0 {name=RZ L=54 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 270 0 1 {name=l81 lab=stage1}
C {lab_pin.sym} 2700 330 0 1 {name=l82 lab=zero}
C {lab_pin.sym} 2680 300 0 0 {name=l83 lab=vss}
T {about 0.4 Mohm, above 1/gm of MDRV, so the zero of the Miller path is in the left half plane} 2740 260 0 0 0.15 0.15 {}
