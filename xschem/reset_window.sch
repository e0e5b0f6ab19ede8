v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=outa}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vmid}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=cmhigh}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=cmlow}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
T {common-mode window} -40 -200 0 0 0.3 0.3 {}
T {each pair has its tail on one side only, so at balance half the tail, about 3.3 nA, runs through its resistor; the offset n I R + n UT ln 1.6 is about 22 mV, the resistor falling and UT rising with temperature} -40 -160 0 0 0.15 0.15 {}
T {outa and outb each have their own pair and the pair currents are summed, so the balance sits at the mean at any differential swing} -40 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MWHAF L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=highx}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outa}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=wha_free}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vbn}
T {40 um2 on a vbn body lifts the sources above 0.1 V at ss_cold} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MWHAT L=1 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=highy}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vmid}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=wha_tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vbn}
T {1.6 times the free side, n UT ln 1.6 of the offset, which grows with temperature} 460 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 0 0 0 {name=RWHA L=200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=wha_free}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=wha_tail}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=vss}
T {n I R, the rest of the offset, which falls with temperature as the poly does} 860 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MWHA1 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=wha_tail}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=wha_2}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
T {two units in series, about 6.6 nA} 1260 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 0 0 0 {name=MWHA2 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l16 lab=wha_2}
C {lab_pin.sym} 1440 0 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 1480 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MWHBF L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=highx}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=outb}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=whb_free}
C {lab_pin.sym} 20 300 0 1 {name=l23 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MWHBT L=1 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l24 lab=highy}
C {lab_pin.sym} 380 300 0 0 {name=l25 lab=vmid}
C {lab_pin.sym} 420 330 0 1 {name=l26 lab=whb_tail}
C {lab_pin.sym} 420 300 0 1 {name=l27 lab=vbn}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 300 0 0 {name=RWHB L=200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 1 {name=l28 lab=whb_free}
C {lab_pin.sym} 800 330 0 1 {name=l29 lab=whb_tail}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MWHB1 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=whb_tail}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 1220 330 0 1 {name=l33 lab=whb_2}
C {lab_pin.sym} 1220 300 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 300 0 0 {name=MWHB2 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 270 0 1 {name=l35 lab=whb_2}
C {lab_pin.sym} 1440 300 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1480 330 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1480 300 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MWLAF L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=lowx}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=vmid}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=wla_free}
C {lab_pin.sym} 20 600 0 1 {name=l42 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MWLAT L=1 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l43 lab=lowy}
C {lab_pin.sym} 380 600 0 0 {name=l44 lab=outa}
C {lab_pin.sym} 420 630 0 1 {name=l45 lab=wla_tail}
C {lab_pin.sym} 420 600 0 1 {name=l46 lab=vbn}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 600 0 0 {name=RWLA L=200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 1 {name=l47 lab=wla_free}
C {lab_pin.sym} 800 630 0 1 {name=l48 lab=wla_tail}
C {lab_pin.sym} 780 600 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MWLA1 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l50 lab=wla_tail}
C {lab_pin.sym} 1180 600 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 1220 630 0 1 {name=l52 lab=wla_2}
C {lab_pin.sym} 1220 600 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 600 0 0 {name=MWLA2 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 570 0 1 {name=l54 lab=wla_2}
C {lab_pin.sym} 1440 600 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 1480 630 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1480 600 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MWLBF L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l58 lab=lowx}
C {lab_pin.sym} -20 900 0 0 {name=l59 lab=vmid}
C {lab_pin.sym} 20 930 0 1 {name=l60 lab=wlb_free}
C {lab_pin.sym} 20 900 0 1 {name=l61 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=MWLBT L=1 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l62 lab=lowy}
C {lab_pin.sym} 380 900 0 0 {name=l63 lab=outb}
C {lab_pin.sym} 420 930 0 1 {name=l64 lab=wlb_tail}
C {lab_pin.sym} 420 900 0 1 {name=l65 lab=vbn}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 900 0 0 {name=RWLB L=200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 1 {name=l66 lab=wlb_free}
C {lab_pin.sym} 800 930 0 1 {name=l67 lab=wlb_tail}
C {lab_pin.sym} 780 900 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MWLB1 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l69 lab=wlb_tail}
C {lab_pin.sym} 1180 900 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 1220 930 0 1 {name=l71 lab=wlb_2}
C {lab_pin.sym} 1220 900 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 900 0 0 {name=MWLB2 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 870 0 1 {name=l73 lab=wlb_2}
C {lab_pin.sym} 1440 900 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 1480 930 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1480 900 0 1 {name=l76 lab=vss}
T {mirrors} -40 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MWHD L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=highy}
C {lab_pin.sym} 20 1230 0 1 {name=l79 lab=highy}
C {lab_pin.sym} 20 1200 0 1 {name=l80 lab=vdd}
T {32 um2 for matching} 60 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MWHO L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l82 lab=highy}
C {lab_pin.sym} 420 1230 0 1 {name=l83 lab=highx}
C {lab_pin.sym} 420 1200 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MWLD L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l86 lab=lowy}
C {lab_pin.sym} 820 1230 0 1 {name=l87 lab=lowy}
C {lab_pin.sym} 820 1200 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MWLO L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l90 lab=lowy}
C {lab_pin.sym} 1220 1230 0 1 {name=l91 lab=lowx}
C {lab_pin.sym} 1220 1200 0 1 {name=l92 lab=vdd}
T {second stages} -40 1360 0 0 0.3 0.3 {}
T {a pmos of the mirror's size with its gate on the mirror output, against two units, the current of the diode at balance; a logic inverter here tripped at a fixed voltage and left the mirror 1.2 apart at ff_hot} -40 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MWHS L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l94 lab=highx}
C {lab_pin.sym} 20 1530 0 1 {name=l95 lab=cmhigh}
C {lab_pin.sym} 20 1500 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1500 0 0 {name=MWHS1 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l97 lab=cmhigh}
C {lab_pin.sym} 380 1500 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 420 1530 0 1 {name=l99 lab=whs_2}
C {lab_pin.sym} 420 1500 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1500 0 0 {name=MWHS2 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1470 0 1 {name=l101 lab=whs_2}
C {lab_pin.sym} 640 1500 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 680 1530 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 680 1500 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1700 0 0 {name=MWLS L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l106 lab=lowx}
C {lab_pin.sym} 20 1730 0 1 {name=l107 lab=cmlow}
C {lab_pin.sym} 20 1700 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1700 0 0 {name=MWLS1 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l109 lab=cmlow}
C {lab_pin.sym} 380 1700 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 420 1730 0 1 {name=l111 lab=wls_2}
C {lab_pin.sym} 420 1700 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1700 0 0 {name=MWLS2 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1670 0 1 {name=l113 lab=wls_2}
C {lab_pin.sym} 640 1700 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 680 1730 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 680 1700 0 1 {name=l116 lab=vss}
