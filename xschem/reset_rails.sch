v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=outa}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=rail_n}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {rail taps} -40 -200 0 0 0.3 0.3 {}
T {five equal diodes, each body on its own source in a p-well of its own, tap1 at vdd/5 and tap4 at 4 vdd/5} -40 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MTAP1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tap4}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=tap4}
T {gate loads only, tens of pA at ss_cold} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MTAP2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=tap4}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=tap4}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tap3}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=tap3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MTAP3 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=tap3}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=tap3}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=tap2}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=tap2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MTAP4 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=tap2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=tap2}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=tap1}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=tap1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MTAP5 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=tap1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=tap1}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {high rail} -40 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MRHA L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=railhx}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=outa}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=railh_tail}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vss}
T {an output above tap4 takes the tail} 60 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MRHB L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=railhx}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=outb}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=railh_tail}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MRHR L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=railhy}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=tap4}
C {lab_pin.sym} 820 330 0 1 {name=l31 lab=railh_tail}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MRHT1 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=railh_tail}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=rht_2}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=vss}
T {two L=16 in series, about 2 nA} 1260 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 300 0 0 {name=MRHT2 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 270 0 1 {name=l37 lab=rht_2}
C {lab_pin.sym} 1440 300 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1480 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1480 300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MRHD L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=railhy}
C {lab_pin.sym} 20 530 0 1 {name=l43 lab=railhy}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=vdd}
T {mirror} 60 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MRHO L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l46 lab=railhy}
C {lab_pin.sym} 420 530 0 1 {name=l47 lab=railhx}
C {lab_pin.sym} 420 500 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MPRHS L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l50 lab=railhx}
C {lab_pin.sym} 820 530 0 1 {name=l51 lab=railhigh}
C {lab_pin.sym} 820 500 0 1 {name=l52 lab=vdd}
T {second stage} 860 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 640 0 0 {name=MNRHS L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l53 lab=railhigh}
C {lab_pin.sym} 780 640 0 0 {name=l54 lab=railhx}
C {lab_pin.sym} 820 670 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 820 640 0 1 {name=l56 lab=vss}
T {low rail} -40 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MRLB L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 20 930 0 1 {name=l59 lab=pbias}
C {lab_pin.sym} 20 900 0 1 {name=l60 lab=vdd}
T {diode that biases the pmos tails} 60 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=MRLB1 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l61 lab=pbias}
C {lab_pin.sym} 380 900 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 420 930 0 1 {name=l63 lab=rlb_2}
C {lab_pin.sym} 420 900 0 1 {name=l64 lab=vss}
T {two L=16 in series} 460 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 900 0 0 {name=MRLB2 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 870 0 1 {name=l65 lab=rlb_2}
C {lab_pin.sym} 640 900 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 680 930 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 680 900 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MRLT L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 20 1130 0 1 {name=l71 lab=raill_tail}
C {lab_pin.sym} 20 1100 0 1 {name=l72 lab=vdd}
T {tail, as MRLB} 60 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=MRLIA L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l73 lab=raill_tail}
C {lab_pin.sym} 380 1100 0 0 {name=l74 lab=outa}
C {lab_pin.sym} 420 1130 0 1 {name=l75 lab=raillx}
C {lab_pin.sym} 420 1100 0 1 {name=l76 lab=vdd}
T {an output below tap1 takes the tail} 460 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1100 0 0 {name=MRLIB L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l77 lab=raill_tail}
C {lab_pin.sym} 780 1100 0 0 {name=l78 lab=outb}
C {lab_pin.sym} 820 1130 0 1 {name=l79 lab=raillx}
C {lab_pin.sym} 820 1100 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1100 0 0 {name=MRLIR L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l81 lab=raill_tail}
C {lab_pin.sym} 1180 1100 0 0 {name=l82 lab=tap1}
C {lab_pin.sym} 1220 1130 0 1 {name=l83 lab=railly}
C {lab_pin.sym} 1220 1100 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MRLD L=2 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l85 lab=railly}
C {lab_pin.sym} -20 1300 0 0 {name=l86 lab=railly}
C {lab_pin.sym} 20 1330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l88 lab=vss}
T {mirror} 60 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1300 0 0 {name=MRLO L=2 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l89 lab=raillx}
C {lab_pin.sym} 380 1300 0 0 {name=l90 lab=railly}
C {lab_pin.sym} 420 1330 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 420 1300 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1300 0 0 {name=MRLS L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l93 lab=raillow_n}
C {lab_pin.sym} 780 1300 0 0 {name=l94 lab=raillx}
C {lab_pin.sym} 820 1330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 820 1300 0 1 {name=l96 lab=vss}
T {second stage against a tail's current} 860 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=MRLL L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 1300 0 0 {name=l98 lab=pbias}
C {lab_pin.sym} 1220 1330 0 1 {name=l99 lab=raillow_n}
C {lab_pin.sym} 1220 1300 0 1 {name=l100 lab=vdd}
T {either rail} -40 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MPRAILL L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l102 lab=raillow_n}
C {lab_pin.sym} 20 1630 0 1 {name=l103 lab=raillow}
C {lab_pin.sym} 20 1600 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1740 0 0 {name=MNRAILL L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l105 lab=raillow}
C {lab_pin.sym} -20 1740 0 0 {name=l106 lab=raillow_n}
C {lab_pin.sym} 20 1770 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 1740 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MPRAILA L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l110 lab=railhigh}
C {lab_pin.sym} 420 1630 0 1 {name=l111 lab=rail_mid}
C {lab_pin.sym} 420 1600 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1740 0 0 {name=MPRAILB L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1710 0 1 {name=l113 lab=rail_mid}
C {lab_pin.sym} 380 1740 0 0 {name=l114 lab=raillow}
C {lab_pin.sym} 420 1770 0 1 {name=l115 lab=rail_n}
C {lab_pin.sym} 420 1740 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1880 0 0 {name=MNRAILA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1850 0 1 {name=l117 lab=rail_n}
C {lab_pin.sym} 380 1880 0 0 {name=l118 lab=railhigh}
C {lab_pin.sym} 420 1910 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 420 1880 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1880 0 0 {name=MNRAILB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1850 0 1 {name=l121 lab=rail_n}
C {lab_pin.sym} 640 1880 0 0 {name=l122 lab=raillow}
C {lab_pin.sym} 680 1910 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 680 1880 0 1 {name=l124 lab=vss}
