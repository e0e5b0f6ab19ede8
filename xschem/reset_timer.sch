v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vmid}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=fire_restore}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=fire_common}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=done}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=hold}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=release}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vss}
T {hold timer} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CR model=cap_mim_m3_1 W=56 L=56 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ramp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vdd}
T {about 6.3 pF, bottom plate on vdd so ramp follows the supply up; the sink empties it to vmid in about 2 ms} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MSINK1 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=ramp}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=sink2}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=vss}
T {four L=16 in series on vbn, about 1 nA, the current of 16 units in series within 5% over the corners} 460 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=MSINK2 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l7 lab=sink2}
C {lab_pin.sym} 380 120 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 420 150 0 1 {name=l9 lab=sink3}
C {lab_pin.sym} 420 120 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 240 0 0 {name=MSINK3 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l11 lab=sink3}
C {lab_pin.sym} 380 240 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=sink4}
C {lab_pin.sym} 420 240 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 360 0 0 {name=MSINK4 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=sink4}
C {lab_pin.sym} 380 360 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 420 390 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 420 360 0 1 {name=l18 lab=vss}
T {trip comparator} 1000 -160 0 0 0.3 0.3 {}
T {done rises once ramp falls below vmid, a trip at vdd/2 at every corner} 960 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MTRIPP L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=trip_x}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vmid}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=trip_tail}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=vbn}
T {wide pair, body on vbn, which lifts the sources above 0.1 V at ss_cold} 1060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MTRIPM L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l23 lab=trip_y}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=ramp}
C {lab_pin.sym} 1420 30 0 1 {name=l25 lab=trip_tail}
C {lab_pin.sym} 1420 0 0 1 {name=l26 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MTRIPT L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=trip_tail}
C {lab_pin.sym} 1780 0 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1820 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l30 lab=vss}
T {tail, about 4 nA} 1860 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=MTRIPD L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l32 lab=trip_y}
C {lab_pin.sym} 1420 230 0 1 {name=l33 lab=trip_y}
C {lab_pin.sym} 1420 200 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MTRIPO L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l36 lab=trip_y}
C {lab_pin.sym} 1020 230 0 1 {name=l37 lab=trip_x}
C {lab_pin.sym} 1020 200 0 1 {name=l38 lab=vdd}
T {mirror} 1060 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MPDONE L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l40 lab=trip_x}
C {lab_pin.sym} 1020 430 0 1 {name=l41 lab=done}
C {lab_pin.sym} 1020 400 0 1 {name=l42 lab=vdd}
T {second stage} 1060 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 540 0 0 {name=MNDONE L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 510 0 1 {name=l43 lab=done}
C {lab_pin.sym} 980 540 0 0 {name=l44 lab=trip_x}
C {lab_pin.sym} 1020 570 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1020 540 0 1 {name=l46 lab=vss}
T {snap and fill} -40 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MSNAP L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l47 lab=ramp}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=done}
C {lab_pin.sym} 20 830 0 1 {name=l49 lab=snap}
C {lab_pin.sym} 20 800 0 1 {name=l50 lab=vss}
T {snaps ramp to vss once done rises, so the release is one clean edge} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 940 0 0 {name=MSNAPF L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l51 lab=snap}
C {lab_pin.sym} -20 940 0 0 {name=l52 lab=fire_n}
C {lab_pin.sym} 20 970 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 940 0 1 {name=l54 lab=vss}
T {opens the snap while a fire fills CR} 60 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MFILLA L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l56 lab=fire_n}
C {lab_pin.sym} 620 830 0 1 {name=l57 lab=fillmid}
C {lab_pin.sym} 620 800 0 1 {name=l58 lab=vdd}
T {fills CR within microseconds at ss_cold} 660 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 940 0 0 {name=MFILLB L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 910 0 1 {name=l59 lab=fillmid}
C {lab_pin.sym} 580 940 0 0 {name=l60 lab=fire_n}
C {lab_pin.sym} 620 970 0 1 {name=l61 lab=ramp}
C {lab_pin.sym} 620 940 0 1 {name=l62 lab=vdd}
T {in series with MFILLA, whose drain sits at vss when idle, so no leakage reaches ramp during a hold} 660 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 940 0 0 {name=MFILLD L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 910 0 1 {name=l63 lab=fillmid}
C {lab_pin.sym} 980 940 0 0 {name=l64 lab=fire_n}
C {lab_pin.sym} 1020 970 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1020 940 0 1 {name=l66 lab=vss}
T {fire gate and hold outputs} -40 1140 0 0 0.3 0.3 {}
T {fire_n falls while either filter fires} -40 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MPFIREA L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l68 lab=fire_restore}
C {lab_pin.sym} 20 1330 0 1 {name=l69 lab=fire_mid}
C {lab_pin.sym} 20 1300 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MPFIREB L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l71 lab=fire_mid}
C {lab_pin.sym} -20 1440 0 0 {name=l72 lab=fire_common}
C {lab_pin.sym} 20 1470 0 1 {name=l73 lab=fire_n}
C {lab_pin.sym} 20 1440 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1580 0 0 {name=MNFIREA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l75 lab=fire_n}
C {lab_pin.sym} -20 1580 0 0 {name=l76 lab=fire_restore}
C {lab_pin.sym} 20 1610 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 1580 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1580 0 0 {name=MNFIREB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1550 0 1 {name=l79 lab=fire_n}
C {lab_pin.sym} 240 1580 0 0 {name=l80 lab=fire_common}
C {lab_pin.sym} 280 1610 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 280 1580 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1300 0 0 {name=MPHOLD L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l84 lab=done}
C {lab_pin.sym} 620 1330 0 1 {name=l85 lab=hold}
C {lab_pin.sym} 620 1300 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1440 0 0 {name=MNHOLD L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1410 0 1 {name=l87 lab=hold}
C {lab_pin.sym} 580 1440 0 0 {name=l88 lab=done}
C {lab_pin.sym} 620 1470 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 620 1440 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1300 0 0 {name=MPRELEASE L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 980 1300 0 0 {name=l92 lab=hold}
C {lab_pin.sym} 1020 1330 0 1 {name=l93 lab=release}
C {lab_pin.sym} 1020 1300 0 1 {name=l94 lab=vdd}
T {done sharpened by two stages, for the pump phases} 1060 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1440 0 0 {name=MNRELEASE L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=l95 lab=release}
C {lab_pin.sym} 980 1440 0 0 {name=l96 lab=hold}
C {lab_pin.sym} 1020 1470 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1020 1440 0 1 {name=l98 lab=vss}
