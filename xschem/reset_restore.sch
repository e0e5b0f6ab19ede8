v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vmid}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=diff_n}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=rail_n}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=done}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=fire_common}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=fire_restore}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vss}
T {overload} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MPOVERA L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=diff_n}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=overload}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -60 0 0 {name=MPOVERB L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 -60 0 0 {name=l6 lab=rail_n}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=overload}
C {lab_pin.sym} 280 -60 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MNOVERA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=overload}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=diff_n}
C {lab_pin.sym} 20 110 0 1 {name=l11 lab=over_mid}
C {lab_pin.sym} 20 80 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MNOVERB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=over_mid}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=rail_n}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=vss}
T {filter} 560 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CF model=cap_mim_m3_1 W=56 L=56 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l17 lab=count}
C {lab_pin.sym} 600 30 0 1 {name=l18 lab=vss}
T {about 6.3 pF, emptied to vmid by the sink in about 2 ms} 660 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MFON L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=count}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=overload}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=filter}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=vss}
T {switch} 1060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MSINK1 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l23 lab=filter}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 1420 30 0 1 {name=l25 lab=sink2}
C {lab_pin.sym} 1420 0 0 1 {name=l26 lab=vss}
T {four L=16 in series, as the hold timer} 1460 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 120 0 0 {name=MSINK2 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l27 lab=sink2}
C {lab_pin.sym} 1380 120 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1420 150 0 1 {name=l29 lab=sink3}
C {lab_pin.sym} 1420 120 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 240 0 0 {name=MSINK3 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l31 lab=sink3}
C {lab_pin.sym} 1380 240 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 1420 270 0 1 {name=l33 lab=sink4}
C {lab_pin.sym} 1420 240 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 360 0 0 {name=MSINK4 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l35 lab=sink4}
C {lab_pin.sym} 1380 360 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1420 390 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1420 360 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MFRES L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l40 lab=overload}
C {lab_pin.sym} 1020 230 0 1 {name=l41 lab=count}
C {lab_pin.sym} 1020 200 0 1 {name=l42 lab=vdd}
T {refills count once the overload has gone, slow against the sink so the switch's edge decides} 1060 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MFHOLD L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l44 lab=done}
C {lab_pin.sym} 1020 430 0 1 {name=l45 lab=count}
C {lab_pin.sym} 1020 400 0 1 {name=l46 lab=vdd}
T {refills count during a hold, which ends the fire some 10 to 500 us after it began} 1060 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 560 0 0 {name=MDUMP L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l83 lab=count}
C {lab_pin.sym} 980 560 0 0 {name=l84 lab=fire_common}
C {lab_pin.sym} 1020 590 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1020 560 0 1 {name=l86 lab=vss}
T {a common-mode fire empties count within a microsecond, so every hold is started by this fire, which lasts until MFHOLD has refilled count and so until CR is full; a common-mode fire alone ended as soon as the hold began, and at ff_hot it once left CR barely above vmid, a hold too short to lift rst, and the trigger disarmed} 1060 520 0 0 0.15 0.15 {}
T {fire comparator} -40 560 0 0 0.3 0.3 {}
T {fire_restore rises once count falls below vmid, as the hold timer's trip} -40 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MFIREP L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l47 lab=fire_x}
C {lab_pin.sym} -20 700 0 0 {name=l48 lab=vmid}
C {lab_pin.sym} 20 730 0 1 {name=l49 lab=fire_tail}
C {lab_pin.sym} 20 700 0 1 {name=l50 lab=vbn}
T {wide pair, body on vbn} 60 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MFIREM L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l51 lab=fire_y}
C {lab_pin.sym} 380 700 0 0 {name=l52 lab=count}
C {lab_pin.sym} 420 730 0 1 {name=l53 lab=fire_tail}
C {lab_pin.sym} 420 700 0 1 {name=l54 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 700 0 0 {name=MFIRET L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l55 lab=fire_tail}
C {lab_pin.sym} 780 700 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 820 730 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l58 lab=vss}
T {tail, about 4 nA} 860 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MFIRED L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l60 lab=fire_y}
C {lab_pin.sym} 420 930 0 1 {name=l61 lab=fire_y}
C {lab_pin.sym} 420 900 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MFIREO L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l64 lab=fire_y}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=fire_x}
C {lab_pin.sym} 20 900 0 1 {name=l66 lab=vdd}
T {mirror} 60 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MPFIRE L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l68 lab=fire_x}
C {lab_pin.sym} 20 1130 0 1 {name=l69 lab=fire_restore}
C {lab_pin.sym} 20 1100 0 1 {name=l70 lab=vdd}
T {second stage} 60 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1240 0 0 {name=MNFIRE L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l71 lab=fire_restore}
C {lab_pin.sym} -20 1240 0 0 {name=l72 lab=fire_x}
C {lab_pin.sym} 20 1270 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 1240 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1100 0 0 {name=MFSNAP L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l75 lab=count}
C {lab_pin.sym} 580 1100 0 0 {name=l76 lab=fire_restore}
C {lab_pin.sym} 620 1130 0 1 {name=l77 lab=fsnap}
C {lab_pin.sym} 620 1100 0 1 {name=l78 lab=vss}
T {snaps count to vss once it trips} 660 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1240 0 0 {name=MFSNAPD L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1210 0 1 {name=l79 lab=fsnap}
C {lab_pin.sym} 580 1240 0 0 {name=l80 lab=done}
C {lab_pin.sym} 620 1270 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 620 1240 0 1 {name=l82 lab=vss}
T {only until the hold begins} 660 1200 0 0 0.15 0.15 {}
