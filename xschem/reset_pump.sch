v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vmid}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=release}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=rst}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {pump clock} -40 -160 0 0 0.3 0.3 {}
T {ring of five, each falling edge starved by one W=4 L=4 unit into 0.4 pF, about 15 kHz at every corner, and run stops it with ring1 high; the pmos are L=4, because at L=1 a stage's pmos near its threshold outran the unit at fs and 70 C, every node sat above 0.43 V and the ring stalled} -40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPRING1 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ring5}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ring1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MPRINGE L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=run}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=ring1}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 140 0 0 {name=MNRING1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l9 lab=ring1}
C {lab_pin.sym} -20 140 0 0 {name=l10 lab=ring5}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=ring1_a}
C {lab_pin.sym} 20 140 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 280 0 0 {name=MNRINGE L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l13 lab=ring1_a}
C {lab_pin.sym} -20 280 0 0 {name=l14 lab=run}
C {lab_pin.sym} 20 310 0 1 {name=l15 lab=ring1_b}
C {lab_pin.sym} 20 280 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 420 0 0 {name=MURING1 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l17 lab=ring1_b}
C {lab_pin.sym} -20 420 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 450 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CRING1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l21 lab=ring1}
C {lab_pin.sym} 300 230 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPRING2 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=ring1}
C {lab_pin.sym} 620 30 0 1 {name=l25 lab=ring2}
C {lab_pin.sym} 620 0 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 140 0 0 {name=MNRING2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 110 0 1 {name=l27 lab=ring2}
C {lab_pin.sym} 580 140 0 0 {name=l28 lab=ring1}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=ring2_a}
C {lab_pin.sym} 620 140 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 280 0 0 {name=MURING2 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l31 lab=ring2_a}
C {lab_pin.sym} 580 280 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 620 310 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 280 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CRING2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l35 lab=ring2}
C {lab_pin.sym} 900 230 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPRING3 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=ring2}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=ring3}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 140 0 0 {name=MNRING3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l41 lab=ring3}
C {lab_pin.sym} 1180 140 0 0 {name=l42 lab=ring2}
C {lab_pin.sym} 1220 170 0 1 {name=l43 lab=ring3_a}
C {lab_pin.sym} 1220 140 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 280 0 0 {name=MURING3 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l45 lab=ring3_a}
C {lab_pin.sym} 1180 280 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1220 310 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 280 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CRING3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l49 lab=ring3}
C {lab_pin.sym} 1500 230 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MPRING4 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l52 lab=ring3}
C {lab_pin.sym} 1820 30 0 1 {name=l53 lab=ring4}
C {lab_pin.sym} 1820 0 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 140 0 0 {name=MNRING4 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 110 0 1 {name=l55 lab=ring4}
C {lab_pin.sym} 1780 140 0 0 {name=l56 lab=ring3}
C {lab_pin.sym} 1820 170 0 1 {name=l57 lab=ring4_a}
C {lab_pin.sym} 1820 140 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 280 0 0 {name=MURING4 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l59 lab=ring4_a}
C {lab_pin.sym} 1780 280 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 1820 310 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1820 280 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CRING4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l63 lab=ring4}
C {lab_pin.sym} 2100 230 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MPRING5 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l66 lab=ring4}
C {lab_pin.sym} 2420 30 0 1 {name=l67 lab=ring5}
C {lab_pin.sym} 2420 0 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 140 0 0 {name=MNRING5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 110 0 1 {name=l69 lab=ring5}
C {lab_pin.sym} 2380 140 0 0 {name=l70 lab=ring4}
C {lab_pin.sym} 2420 170 0 1 {name=l71 lab=ring5_a}
C {lab_pin.sym} 2420 140 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 280 0 0 {name=MURING5 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l73 lab=ring5_a}
C {lab_pin.sym} 2380 280 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 2420 310 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2420 280 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 200 0 0 {name=CRING5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 170 0 1 {name=l77 lab=ring5}
C {lab_pin.sym} 2700 230 0 1 {name=l78 lab=vss}
T {phases} -40 560 0 0 0.3 0.3 {}
T {both phases are nor gates with release, because a last rising phase after the hold lifted a pump node and put rst back above vdd/2 after the release} -40 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MPCLK L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l80 lab=ring5}
C {lab_pin.sym} 20 730 0 1 {name=l81 lab=clock1_n}
C {lab_pin.sym} 20 700 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 840 0 0 {name=MNCLK L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l83 lab=clock1_n}
C {lab_pin.sym} -20 840 0 0 {name=l84 lab=ring5}
C {lab_pin.sym} 20 870 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=MPPHI1A L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=l88 lab=release}
C {lab_pin.sym} 420 730 0 1 {name=l89 lab=phi1_mid}
C {lab_pin.sym} 420 700 0 1 {name=l90 lab=vdd}
T {two pmos of W=8 in series drive 0.2 pF within a microsecond at ss_cold} 460 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 840 0 0 {name=MPPHI1B L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l91 lab=phi1_mid}
C {lab_pin.sym} 380 840 0 0 {name=l92 lab=clock1_n}
C {lab_pin.sym} 420 870 0 1 {name=l93 lab=phi1}
C {lab_pin.sym} 420 840 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 980 0 0 {name=MNPHI1A L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=l95 lab=phi1}
C {lab_pin.sym} 380 980 0 0 {name=l96 lab=release}
C {lab_pin.sym} 420 1010 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 420 980 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 980 0 0 {name=MNPHI1B L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 950 0 1 {name=l99 lab=phi1}
C {lab_pin.sym} 640 980 0 0 {name=l100 lab=clock1_n}
C {lab_pin.sym} 680 1010 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 680 980 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 700 0 0 {name=MPPHI2A L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 980 700 0 0 {name=l104 lab=release}
C {lab_pin.sym} 1020 730 0 1 {name=l105 lab=phi2_mid}
C {lab_pin.sym} 1020 700 0 1 {name=l106 lab=vdd}
T {as phi1} 1060 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 840 0 0 {name=MPPHI2B L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l107 lab=phi2_mid}
C {lab_pin.sym} 980 840 0 0 {name=l108 lab=phi1}
C {lab_pin.sym} 1020 870 0 1 {name=l109 lab=phi2}
C {lab_pin.sym} 1020 840 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 980 0 0 {name=MNPHI2A L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l111 lab=phi2}
C {lab_pin.sym} 980 980 0 0 {name=l112 lab=release}
C {lab_pin.sym} 1020 1010 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1020 980 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 980 0 0 {name=MNPHI2B L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 950 0 1 {name=l115 lab=phi2}
C {lab_pin.sym} 1240 980 0 0 {name=l116 lab=phi1}
C {lab_pin.sym} 1280 1010 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1280 980 0 1 {name=l118 lab=vss}
T {bootstrap} -40 1160 0 0 0.3 0.3 {}
T {cross-coupled doubler, every pmos has its n-well on rst, the highest node} -40 1200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CP1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l119 lab=pump1}
C {lab_pin.sym} 0 1330 0 1 {name=l120 lab=phi1}
T {about 0.1 pF, small against the load on rst, so one stroke past the target lifts rst by well under 0.2 V} 60 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1300 0 0 {name=CP2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=l121 lab=pump2}
C {lab_pin.sym} 400 1330 0 1 {name=l122 lab=phi2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1300 0 0 {name=MNX1 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 780 1300 0 0 {name=l124 lab=pump2}
C {lab_pin.sym} 820 1330 0 1 {name=l125 lab=pump1}
C {lab_pin.sym} 820 1300 0 1 {name=l126 lab=vss}
T {recharges pump1 to vdd} 860 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1300 0 0 {name=MNX2 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1180 1300 0 0 {name=l128 lab=pump1}
C {lab_pin.sym} 1220 1330 0 1 {name=l129 lab=pump2}
C {lab_pin.sym} 1220 1300 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MPX1 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l131 lab=pump1}
C {lab_pin.sym} 780 1500 0 0 {name=l132 lab=pump2}
C {lab_pin.sym} 820 1530 0 1 {name=l133 lab=rst}
C {lab_pin.sym} 820 1500 0 1 {name=l134 lab=rst}
T {passes pump1 at 2 vdd to rst; L=4, because the open one of an L=1 pair leaked about 0.3 nA of rst into the other pump node at ff_hot} 860 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MPX2 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l135 lab=pump2}
C {lab_pin.sym} 1180 1500 0 0 {name=l136 lab=pump1}
C {lab_pin.sym} 1220 1530 0 1 {name=l137 lab=rst}
C {lab_pin.sym} 1220 1500 0 1 {name=l138 lab=rst}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1300 0 0 {name=MNOFF1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l139 lab=pump1}
C {lab_pin.sym} 1580 1300 0 0 {name=l140 lab=release}
C {lab_pin.sym} 1620 1330 0 1 {name=l141 lab=rst}
C {lab_pin.sym} 1620 1300 0 1 {name=l142 lab=vss}
T {ties pump1 to rst after a hold, so the pump empties with rst and has no charge left to pass to it} 1660 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1500 0 0 {name=MNOFF2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l143 lab=pump2}
C {lab_pin.sym} 1580 1500 0 0 {name=l144 lab=release}
C {lab_pin.sym} 1620 1530 0 1 {name=l145 lab=rst}
C {lab_pin.sym} 1620 1500 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1300 0 0 {name=MNRST L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l147 lab=rst}
C {lab_pin.sym} 1980 1300 0 0 {name=l148 lab=release}
C {lab_pin.sym} 2020 1330 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2020 1300 0 1 {name=l150 lab=vss}
T {holds rst and both pump nodes at vss between holds} 2060 1260 0 0 0.15 0.15 {}
T {regulation} -40 1760 0 0 0.3 0.3 {}
T {sense is a third of rst through a capacitive divider, which draws no current from rst, and full rises once rst is above about 1.6 vdd} -40 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1900 0 0 {name=CSENSE1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 1 {name=l151 lab=sense}
C {lab_pin.sym} 0 1930 0 1 {name=l152 lab=rst}
T {about 0.2 pF} 60 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1900 0 0 {name=CSENSE2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1870 0 1 {name=l153 lab=sense}
C {lab_pin.sym} 400 1930 0 1 {name=l154 lab=vss}
T {about 0.4 pF, with the comparator's gate a ratio of 3.2} 460 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1900 0 0 {name=MNSENSE L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l155 lab=sense}
C {lab_pin.sym} 780 1900 0 0 {name=l156 lab=release}
C {lab_pin.sym} 820 1930 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 820 1900 0 1 {name=l158 lab=vss}
T {empties the divider between holds, long so that its leakage barely moves sense during a hold at ff_hot} 860 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=MFULLP L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l159 lab=full_x}
C {lab_pin.sym} -20 2100 0 0 {name=l160 lab=sense}
C {lab_pin.sym} 20 2130 0 1 {name=l161 lab=full_tail}
C {lab_pin.sym} 20 2100 0 1 {name=l162 lab=vbn}
T {small pair, so its gate adds little to the divider} 60 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2100 0 0 {name=MFULLM L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l163 lab=full_y}
C {lab_pin.sym} 380 2100 0 0 {name=l164 lab=vmid}
C {lab_pin.sym} 420 2130 0 1 {name=l165 lab=full_tail}
C {lab_pin.sym} 420 2100 0 1 {name=l166 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2100 0 0 {name=MFULLT L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l167 lab=full_tail}
C {lab_pin.sym} 780 2100 0 0 {name=l168 lab=vbn}
C {lab_pin.sym} 820 2130 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 820 2100 0 1 {name=l170 lab=vss}
T {tail, about 4 nA} 860 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2300 0 0 {name=MFULLD L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2270 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 380 2300 0 0 {name=l172 lab=full_y}
C {lab_pin.sym} 420 2330 0 1 {name=l173 lab=full_y}
C {lab_pin.sym} 420 2300 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2300 0 0 {name=MFULLO L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} -20 2300 0 0 {name=l176 lab=full_y}
C {lab_pin.sym} 20 2330 0 1 {name=l177 lab=full_x}
C {lab_pin.sym} 20 2300 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2500 0 0 {name=MPFULL L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} -20 2500 0 0 {name=l180 lab=full_x}
C {lab_pin.sym} 20 2530 0 1 {name=l181 lab=full}
C {lab_pin.sym} 20 2500 0 1 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2640 0 0 {name=MNFULL L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l183 lab=full}
C {lab_pin.sym} -20 2640 0 0 {name=l184 lab=full_x}
C {lab_pin.sym} 20 2670 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 20 2640 0 1 {name=l186 lab=vss}
T {run is high while the channel is held and rst is short of its target} 360 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2500 0 0 {name=MPRUNA L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2470 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 380 2500 0 0 {name=l188 lab=release}
C {lab_pin.sym} 420 2530 0 1 {name=l189 lab=run_mid}
C {lab_pin.sym} 420 2500 0 1 {name=l190 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2640 0 0 {name=MPRUNB L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2610 0 1 {name=l191 lab=run_mid}
C {lab_pin.sym} 380 2640 0 0 {name=l192 lab=full}
C {lab_pin.sym} 420 2670 0 1 {name=l193 lab=run}
C {lab_pin.sym} 420 2640 0 1 {name=l194 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2780 0 0 {name=MNRUNA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2750 0 1 {name=l195 lab=run}
C {lab_pin.sym} 380 2780 0 0 {name=l196 lab=release}
C {lab_pin.sym} 420 2810 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 420 2780 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2780 0 0 {name=MNRUNB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 2750 0 1 {name=l199 lab=run}
C {lab_pin.sym} 640 2780 0 0 {name=l200 lab=full}
C {lab_pin.sym} 680 2810 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 680 2780 0 1 {name=l202 lab=vss}
