v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vmid}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=cmhigh}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=cmlow}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=release}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=fire_common}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
T {window state} -40 160 0 0 0.3 0.3 {}
T {disarm empties the arm timer during a hold, and while the common mode is outside before the timer has run out; once armed, the trigger stays armed until the next hold} -40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPINA L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=cmhigh}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=inside_mid}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MPINB L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=inside_mid}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=cmlow}
C {lab_pin.sym} 20 470 0 1 {name=l19 lab=inside}
C {lab_pin.sym} 20 440 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 580 0 0 {name=MNINA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=inside}
C {lab_pin.sym} -20 580 0 0 {name=l22 lab=cmhigh}
C {lab_pin.sym} 20 610 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 580 0 0 {name=MNINB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 550 0 1 {name=l25 lab=inside}
C {lab_pin.sym} 240 580 0 0 {name=l26 lab=cmlow}
C {lab_pin.sym} 280 610 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 280 580 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MPDISA L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=keep}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=disarm}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 300 0 0 {name=MPDISB L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 840 300 0 0 {name=l34 lab=release}
C {lab_pin.sym} 880 330 0 1 {name=l35 lab=disarm}
C {lab_pin.sym} 880 300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 440 0 0 {name=MNDISA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l37 lab=disarm}
C {lab_pin.sym} 580 440 0 0 {name=l38 lab=keep}
C {lab_pin.sym} 620 470 0 1 {name=l39 lab=disarm_mid}
C {lab_pin.sym} 620 440 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 580 0 0 {name=MNDISB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l41 lab=disarm_mid}
C {lab_pin.sym} 580 580 0 0 {name=l42 lab=release}
C {lab_pin.sym} 620 610 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 580 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MPOUT L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l134 lab=inside}
C {lab_pin.sym} 1220 330 0 1 {name=l135 lab=outside}
C {lab_pin.sym} 1220 300 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 440 0 0 {name=MNOUT L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l137 lab=outside}
C {lab_pin.sym} 1180 440 0 0 {name=l138 lab=inside}
C {lab_pin.sym} 1220 470 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1220 440 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MPKEEPA L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l142 lab=outside}
C {lab_pin.sym} 1620 330 0 1 {name=l143 lab=keep}
C {lab_pin.sym} 1620 300 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 300 0 0 {name=MPKEEPB L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1880 270 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1840 300 0 0 {name=l146 lab=armed_n}
C {lab_pin.sym} 1880 330 0 1 {name=l147 lab=keep}
C {lab_pin.sym} 1880 300 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 440 0 0 {name=MNKEEPA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l149 lab=keep}
C {lab_pin.sym} 1580 440 0 0 {name=l150 lab=outside}
C {lab_pin.sym} 1620 470 0 1 {name=l151 lab=keep_mid}
C {lab_pin.sym} 1620 440 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 580 0 0 {name=MNKEEPB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l153 lab=keep_mid}
C {lab_pin.sym} 1580 580 0 0 {name=l154 lab=armed_n}
C {lab_pin.sym} 1620 610 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1620 580 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 440 0 0 {name=MPDISN L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 980 440 0 0 {name=l158 lab=disarm}
C {lab_pin.sym} 1020 470 0 1 {name=l159 lab=disarm_n}
C {lab_pin.sym} 1020 440 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 580 0 0 {name=MNDISN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 550 0 1 {name=l161 lab=disarm_n}
C {lab_pin.sym} 980 580 0 0 {name=l162 lab=disarm}
C {lab_pin.sym} 1020 610 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1020 580 0 1 {name=l164 lab=vss}
T {arm timer} -40 760 0 0 0.3 0.3 {}
T {the trigger is armed only once the common mode has stayed inside for about 10 ms after a release, so a hold, which always recentres it, never arms it} -40 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CARM model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l45 lab=arm}
C {lab_pin.sym} 0 930 0 1 {name=l46 lab=vss}
T {about 3.9 pF} 60 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MPARMA L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l48 lab=disarm_n}
C {lab_pin.sym} 420 930 0 1 {name=l49 lab=arm_mid}
C {lab_pin.sym} 420 900 0 1 {name=l50 lab=vdd}
T {fill switch with its midpoint tied to vss when open, so the open pmos next to arm leaks only toward vss, which arms a little early at ff_hot; short, so a hold always fills arm at ss_cold} 460 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1040 0 0 {name=MPARMB L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l51 lab=arm_mid}
C {lab_pin.sym} 380 1040 0 0 {name=l52 lab=disarm_n}
C {lab_pin.sym} 420 1070 0 1 {name=l53 lab=arm}
C {lab_pin.sym} 420 1040 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1180 0 0 {name=MNARMT L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1150 0 1 {name=l257 lab=arm_mid}
C {lab_pin.sym} 380 1180 0 0 {name=l258 lab=disarm_n}
C {lab_pin.sym} 420 1210 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 420 1180 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MNARM1 L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l55 lab=arm}
C {lab_pin.sym} 780 900 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 820 930 0 1 {name=l57 lab=arm_2}
C {lab_pin.sym} 820 900 0 1 {name=l58 lab=vss}
T {two narrow L=20 in series on vbn, 55 to 100 pA over the corners; the arm time needs no precision} 860 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1040 0 0 {name=MNARM2 L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l59 lab=arm_2}
C {lab_pin.sym} 780 1040 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 820 1070 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 820 1040 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MPARMED L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l64 lab=arm}
C {lab_pin.sym} 1220 930 0 1 {name=l65 lab=armed}
C {lab_pin.sym} 1220 900 0 1 {name=l66 lab=vdd}
T {long, to hold down its current while arm ramps through the trip point} 1260 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1040 0 0 {name=MNARMED L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l67 lab=armed}
C {lab_pin.sym} 1180 1040 0 0 {name=l68 lab=arm}
C {lab_pin.sym} 1220 1070 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l70 lab=vss}
T {armed_n stays high through every hold, so nothing counts while the channel is held} 1560 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=MPARMEDNA L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l72 lab=armed}
C {lab_pin.sym} 1620 930 0 1 {name=l73 lab=armed_n}
C {lab_pin.sym} 1620 900 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 900 0 0 {name=MPARMEDNB L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l234 lab=release}
C {lab_pin.sym} 1820 930 0 1 {name=l235 lab=armed_n}
C {lab_pin.sym} 1820 900 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1040 0 0 {name=MNARMEDNA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l75 lab=armed_n}
C {lab_pin.sym} 1580 1040 0 0 {name=l76 lab=armed}
C {lab_pin.sym} 1620 1070 0 1 {name=l77 lab=armed_mid}
C {lab_pin.sym} 1620 1040 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1180 0 0 {name=MNARMEDNB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1150 0 1 {name=l237 lab=armed_mid}
C {lab_pin.sym} 1580 1180 0 0 {name=l238 lab=release}
C {lab_pin.sym} 1620 1210 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1620 1180 0 1 {name=l240 lab=vss}
T {charge is high while the common mode is outside and the trigger armed} 1960 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MPCHGA L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l80 lab=inside}
C {lab_pin.sym} 2020 930 0 1 {name=l81 lab=charge_mid}
C {lab_pin.sym} 2020 900 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1040 0 0 {name=MPCHGB L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 1 {name=l83 lab=charge_mid}
C {lab_pin.sym} 1980 1040 0 0 {name=l84 lab=armed_n}
C {lab_pin.sym} 2020 1070 0 1 {name=l85 lab=charge}
C {lab_pin.sym} 2020 1040 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1180 0 0 {name=MNCHGA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1150 0 1 {name=l87 lab=charge}
C {lab_pin.sym} 1980 1180 0 0 {name=l88 lab=inside}
C {lab_pin.sym} 2020 1210 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2020 1180 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 1180 0 0 {name=MNCHGB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 1150 0 1 {name=l91 lab=charge}
C {lab_pin.sym} 2240 1180 0 0 {name=l92 lab=armed_n}
C {lab_pin.sym} 2280 1210 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2280 1180 0 1 {name=l94 lab=vss}
T {common-mode filter} -40 1360 0 0 0.3 0.3 {}
T {count falls from vdd only while charge is high and reaches vmid after about 21 ms, longer than a mains period; any return inside fills it again} -40 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CCOUNT model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l95 lab=count}
C {lab_pin.sym} 0 1530 0 1 {name=l96 lab=vss}
T {about 4.6 pF} 60 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MPCOUNTA L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l98 lab=charge}
C {lab_pin.sym} 420 1530 0 1 {name=l99 lab=count_mid}
C {lab_pin.sym} 420 1500 0 1 {name=l100 lab=vdd}
T {fill switch as for arm, with the pmos next to count at L=20, since at L=1 it leaks 0.6 nA at ff_hot while count is near vdd and at L=20 11 pA against the ladder's 66 pA; it fills count in a few ms at ss_cold, inside the arm time} 460 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1640 0 0 {name=MPCOUNTB L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1610 0 1 {name=l101 lab=count_mid}
C {lab_pin.sym} 380 1640 0 0 {name=l102 lab=charge}
C {lab_pin.sym} 420 1670 0 1 {name=l103 lab=count}
C {lab_pin.sym} 420 1640 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1780 0 0 {name=MNCOUNTT L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1750 0 1 {name=l261 lab=count_mid}
C {lab_pin.sym} 380 1780 0 0 {name=l262 lab=charge}
C {lab_pin.sym} 420 1810 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 420 1780 0 1 {name=l264 lab=vss}
T {ladder} -40 1900 0 0 0.3 0.3 {}
T {R-2R ladder of equal W=4 L=16 devices on vbn, which divide current exactly as resistors do since they share gate and body; each node carries half the one before, and the count leg draws 1/64 of one device's current, about 66 pA, with nothing leaky on count} -40 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MLS1 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l165 lab=ladder1}
C {lab_pin.sym} -20 2000 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} 20 2030 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=MLS2 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l169 lab=ladder2}
C {lab_pin.sym} -20 2200 0 0 {name=l170 lab=vbn}
C {lab_pin.sym} 20 2230 0 1 {name=l171 lab=ladder1}
C {lab_pin.sym} 20 2200 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MLS3 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l173 lab=ladder3}
C {lab_pin.sym} -20 2400 0 0 {name=l174 lab=vbn}
C {lab_pin.sym} 20 2430 0 1 {name=l175 lab=ladder2}
C {lab_pin.sym} 20 2400 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=MLS4 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l177 lab=ladder4}
C {lab_pin.sym} -20 2600 0 0 {name=l178 lab=vbn}
C {lab_pin.sym} 20 2630 0 1 {name=l179 lab=ladder3}
C {lab_pin.sym} 20 2600 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2800 0 0 {name=MLS5 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l181 lab=ladder5}
C {lab_pin.sym} -20 2800 0 0 {name=l182 lab=vbn}
C {lab_pin.sym} 20 2830 0 1 {name=l183 lab=ladder4}
C {lab_pin.sym} 20 2800 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=ML1A L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l185 lab=leg1}
C {lab_pin.sym} 380 2000 0 0 {name=l186 lab=vbn}
C {lab_pin.sym} 420 2030 0 1 {name=l187 lab=ladder1}
C {lab_pin.sym} 420 2000 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2000 0 0 {name=ML1B L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1970 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 640 2000 0 0 {name=l190 lab=vbn}
C {lab_pin.sym} 680 2030 0 1 {name=l191 lab=leg1}
C {lab_pin.sym} 680 2000 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2200 0 0 {name=ML2A L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l193 lab=leg2}
C {lab_pin.sym} 380 2200 0 0 {name=l194 lab=vbn}
C {lab_pin.sym} 420 2230 0 1 {name=l195 lab=ladder2}
C {lab_pin.sym} 420 2200 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2200 0 0 {name=ML2B L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 2170 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 640 2200 0 0 {name=l198 lab=vbn}
C {lab_pin.sym} 680 2230 0 1 {name=l199 lab=leg2}
C {lab_pin.sym} 680 2200 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2400 0 0 {name=ML3A L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l201 lab=leg3}
C {lab_pin.sym} 380 2400 0 0 {name=l202 lab=vbn}
C {lab_pin.sym} 420 2430 0 1 {name=l203 lab=ladder3}
C {lab_pin.sym} 420 2400 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2400 0 0 {name=ML3B L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 2370 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 640 2400 0 0 {name=l206 lab=vbn}
C {lab_pin.sym} 680 2430 0 1 {name=l207 lab=leg3}
C {lab_pin.sym} 680 2400 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2600 0 0 {name=ML4A L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l209 lab=leg4}
C {lab_pin.sym} 380 2600 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 420 2630 0 1 {name=l211 lab=ladder4}
C {lab_pin.sym} 420 2600 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2600 0 0 {name=ML4B L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 2570 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 640 2600 0 0 {name=l214 lab=vbn}
C {lab_pin.sym} 680 2630 0 1 {name=l215 lab=leg4}
C {lab_pin.sym} 680 2600 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2800 0 0 {name=ML5A L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=l217 lab=leg5}
C {lab_pin.sym} 380 2800 0 0 {name=l218 lab=vbn}
C {lab_pin.sym} 420 2830 0 1 {name=l219 lab=ladder5}
C {lab_pin.sym} 420 2800 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2800 0 0 {name=ML5B L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 2770 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 640 2800 0 0 {name=l222 lab=vbn}
C {lab_pin.sym} 680 2830 0 1 {name=l223 lab=leg5}
C {lab_pin.sym} 680 2800 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2800 0 0 {name=MLCA L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 1 {name=l225 lab=leg_count}
C {lab_pin.sym} 980 2800 0 0 {name=l226 lab=vbn}
C {lab_pin.sym} 1020 2830 0 1 {name=l227 lab=ladder5}
C {lab_pin.sym} 1020 2800 0 1 {name=l228 lab=vss}
T {count leg, twin of the last leg to vdd} 1060 2760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 2800 0 0 {name=MLCB L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 2770 0 1 {name=l229 lab=count}
C {lab_pin.sym} 1240 2800 0 0 {name=l230 lab=vbn}
C {lab_pin.sym} 1280 2830 0 1 {name=l231 lab=leg_count}
C {lab_pin.sym} 1280 2800 0 1 {name=l232 lab=vss}
T {fire comparator} -40 3000 0 0 0.3 0.3 {}
T {fire_common rises once count falls below vmid} -40 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3140 0 0 {name=MFIREP L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3110 0 1 {name=l105 lab=fire_x}
C {lab_pin.sym} -20 3140 0 0 {name=l106 lab=vmid}
C {lab_pin.sym} 20 3170 0 1 {name=l107 lab=fire_tail}
C {lab_pin.sym} 20 3140 0 1 {name=l108 lab=vbn}
T {wide pair, body on vbn} 60 3100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3140 0 0 {name=MFIREM L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3110 0 1 {name=l109 lab=fire_y}
C {lab_pin.sym} 380 3140 0 0 {name=l110 lab=count}
C {lab_pin.sym} 420 3170 0 1 {name=l111 lab=fire_tail}
C {lab_pin.sym} 420 3140 0 1 {name=l112 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3140 0 0 {name=MFIRET L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3110 0 1 {name=l113 lab=fire_tail}
C {lab_pin.sym} 780 3140 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 820 3170 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 820 3140 0 1 {name=l116 lab=vss}
T {tail, about 4 nA} 860 3100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3340 0 0 {name=MFIRED L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3310 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 380 3340 0 0 {name=l118 lab=fire_y}
C {lab_pin.sym} 420 3370 0 1 {name=l119 lab=fire_y}
C {lab_pin.sym} 420 3340 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3340 0 0 {name=MFIREO L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3310 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 3340 0 0 {name=l122 lab=fire_y}
C {lab_pin.sym} 20 3370 0 1 {name=l123 lab=fire_x}
C {lab_pin.sym} 20 3340 0 1 {name=l124 lab=vdd}
T {mirror} 60 3300 0 0 0.15 0.15 {}
T {second stage, a nor with clear, so count only fires while it is counting and never while it is being filled} 60 3460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3540 0 0 {name=MPFIREA L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3510 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -20 3540 0 0 {name=l126 lab=clear}
C {lab_pin.sym} 20 3570 0 1 {name=l127 lab=fire_mid}
C {lab_pin.sym} 20 3540 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3680 0 0 {name=MPFIREB L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3650 0 1 {name=l241 lab=fire_mid}
C {lab_pin.sym} -20 3680 0 0 {name=l242 lab=fire_x}
C {lab_pin.sym} 20 3710 0 1 {name=l243 lab=fire_common}
C {lab_pin.sym} 20 3680 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3820 0 0 {name=MNFIREA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3790 0 1 {name=l129 lab=fire_common}
C {lab_pin.sym} -20 3820 0 0 {name=l130 lab=clear}
C {lab_pin.sym} 20 3850 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 3820 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 3820 0 0 {name=MNFIREB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 3790 0 1 {name=l245 lab=fire_common}
C {lab_pin.sym} 240 3820 0 0 {name=l246 lab=fire_x}
C {lab_pin.sym} 280 3850 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 280 3820 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3540 0 0 {name=MPCLEAR L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 3510 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 580 3540 0 0 {name=l250 lab=charge}
C {lab_pin.sym} 620 3570 0 1 {name=l251 lab=clear}
C {lab_pin.sym} 620 3540 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3680 0 0 {name=MNCLEAR L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 3650 0 1 {name=l253 lab=clear}
C {lab_pin.sym} 580 3680 0 0 {name=l254 lab=charge}
C {lab_pin.sym} 620 3710 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 620 3680 0 1 {name=l256 lab=vss}
