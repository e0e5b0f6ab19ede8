v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=rst}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
T {timer current} -40 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MT1 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=ramp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=tap1}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {32 in series give about 0.8 nA, W=1 as in the vbn diode keeps the ratio over corners} 60 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -200 0 0 {name=MT2 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -230 0 1 {name=l5 lab=tap1}
C {lab_pin.sym} 240 -200 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 280 -170 0 1 {name=l7 lab=tap2}
C {lab_pin.sym} 280 -200 0 1 {name=l8 lab=vss}
T {as MT1} 320 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -200 0 0 {name=MT3 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l9 lab=tap2}
C {lab_pin.sym} 500 -200 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 540 -170 0 1 {name=l11 lab=tap3}
C {lab_pin.sym} 540 -200 0 1 {name=l12 lab=vss}
T {as MT1} 580 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -200 0 0 {name=MT4 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l13 lab=tap3}
C {lab_pin.sym} 760 -200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 800 -170 0 1 {name=l15 lab=tap4}
C {lab_pin.sym} 800 -200 0 1 {name=l16 lab=vss}
T {as MT1} 840 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -200 0 0 {name=MT5 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 1 {name=l17 lab=tap4}
C {lab_pin.sym} 1020 -200 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1060 -170 0 1 {name=l19 lab=tap5}
C {lab_pin.sym} 1060 -200 0 1 {name=l20 lab=vss}
T {as MT1} 1100 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 0 {name=MT6 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l21 lab=tap5}
C {lab_pin.sym} 1280 -200 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1320 -170 0 1 {name=l23 lab=tap6}
C {lab_pin.sym} 1320 -200 0 1 {name=l24 lab=vss}
T {as MT1} 1360 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -200 0 0 {name=MT7 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -230 0 1 {name=l25 lab=tap6}
C {lab_pin.sym} 1540 -200 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1580 -170 0 1 {name=l27 lab=tap7}
C {lab_pin.sym} 1580 -200 0 1 {name=l28 lab=vss}
T {as MT1} 1620 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -200 0 0 {name=MT8 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -230 0 1 {name=l29 lab=tap7}
C {lab_pin.sym} 1800 -200 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1840 -170 0 1 {name=l31 lab=tap8}
C {lab_pin.sym} 1840 -200 0 1 {name=l32 lab=vss}
T {as MT1} 1880 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MT9 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=tap8}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=tap9}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
T {as MT1} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MT10 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l37 lab=tap9}
C {lab_pin.sym} 240 0 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 280 30 0 1 {name=l39 lab=tap10}
C {lab_pin.sym} 280 0 0 1 {name=l40 lab=vss}
T {as MT1} 320 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MT11 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l41 lab=tap10}
C {lab_pin.sym} 500 0 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 540 30 0 1 {name=l43 lab=tap11}
C {lab_pin.sym} 540 0 0 1 {name=l44 lab=vss}
T {as MT1} 580 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MT12 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l45 lab=tap11}
C {lab_pin.sym} 760 0 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 800 30 0 1 {name=l47 lab=tap12}
C {lab_pin.sym} 800 0 0 1 {name=l48 lab=vss}
T {as MT1} 840 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MT13 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l49 lab=tap12}
C {lab_pin.sym} 1020 0 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1060 30 0 1 {name=l51 lab=tap13}
C {lab_pin.sym} 1060 0 0 1 {name=l52 lab=vss}
T {as MT1} 1100 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MT14 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l53 lab=tap13}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1320 30 0 1 {name=l55 lab=tap14}
C {lab_pin.sym} 1320 0 0 1 {name=l56 lab=vss}
T {as MT1} 1360 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MT15 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l57 lab=tap14}
C {lab_pin.sym} 1540 0 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1580 30 0 1 {name=l59 lab=tap15}
C {lab_pin.sym} 1580 0 0 1 {name=l60 lab=vss}
T {as MT1} 1620 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 0 0 0 {name=MT16 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l61 lab=tap15}
C {lab_pin.sym} 1800 0 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1840 30 0 1 {name=l63 lab=tap16}
C {lab_pin.sym} 1840 0 0 1 {name=l64 lab=vss}
T {as MT1} 1880 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MT17 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l65 lab=tap16}
C {lab_pin.sym} -20 200 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l67 lab=tap17}
C {lab_pin.sym} 20 200 0 1 {name=l68 lab=vss}
T {as MT1} 60 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 200 0 0 {name=MT18 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l69 lab=tap17}
C {lab_pin.sym} 240 200 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 280 230 0 1 {name=l71 lab=tap18}
C {lab_pin.sym} 280 200 0 1 {name=l72 lab=vss}
T {as MT1} 320 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MT19 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l73 lab=tap18}
C {lab_pin.sym} 500 200 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 540 230 0 1 {name=l75 lab=tap19}
C {lab_pin.sym} 540 200 0 1 {name=l76 lab=vss}
T {as MT1} 580 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MT20 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l77 lab=tap19}
C {lab_pin.sym} 760 200 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 800 230 0 1 {name=l79 lab=tap20}
C {lab_pin.sym} 800 200 0 1 {name=l80 lab=vss}
T {as MT1} 840 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MT21 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l81 lab=tap20}
C {lab_pin.sym} 1020 200 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 1060 230 0 1 {name=l83 lab=tap21}
C {lab_pin.sym} 1060 200 0 1 {name=l84 lab=vss}
T {as MT1} 1100 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MT22 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l85 lab=tap21}
C {lab_pin.sym} 1280 200 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 1320 230 0 1 {name=l87 lab=tap22}
C {lab_pin.sym} 1320 200 0 1 {name=l88 lab=vss}
T {as MT1} 1360 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=MT23 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l89 lab=tap22}
C {lab_pin.sym} 1540 200 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1580 230 0 1 {name=l91 lab=tap23}
C {lab_pin.sym} 1580 200 0 1 {name=l92 lab=vss}
T {as MT1} 1620 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 200 0 0 {name=MT24 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 170 0 1 {name=l93 lab=tap23}
C {lab_pin.sym} 1800 200 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1840 230 0 1 {name=l95 lab=tap24}
C {lab_pin.sym} 1840 200 0 1 {name=l96 lab=vss}
T {as MT1} 1880 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MT25 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l97 lab=tap24}
C {lab_pin.sym} -20 400 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l99 lab=tap25}
C {lab_pin.sym} 20 400 0 1 {name=l100 lab=vss}
T {as MT1} 60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 400 0 0 {name=MT26 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l101 lab=tap25}
C {lab_pin.sym} 240 400 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 280 430 0 1 {name=l103 lab=tap26}
C {lab_pin.sym} 280 400 0 1 {name=l104 lab=vss}
T {as MT1} 320 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MT27 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l105 lab=tap26}
C {lab_pin.sym} 500 400 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 540 430 0 1 {name=l107 lab=tap27}
C {lab_pin.sym} 540 400 0 1 {name=l108 lab=vss}
T {as MT1} 580 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 400 0 0 {name=MT28 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l109 lab=tap27}
C {lab_pin.sym} 760 400 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 800 430 0 1 {name=l111 lab=tap28}
C {lab_pin.sym} 800 400 0 1 {name=l112 lab=vss}
T {as MT1} 840 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MT29 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l113 lab=tap28}
C {lab_pin.sym} 1020 400 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 1060 430 0 1 {name=l115 lab=tap29}
C {lab_pin.sym} 1060 400 0 1 {name=l116 lab=vss}
T {as MT1} 1100 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MT30 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l117 lab=tap29}
C {lab_pin.sym} 1280 400 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 1320 430 0 1 {name=l119 lab=tap30}
C {lab_pin.sym} 1320 400 0 1 {name=l120 lab=vss}
T {as MT1} 1360 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 400 0 0 {name=MT31 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l121 lab=tap30}
C {lab_pin.sym} 1540 400 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 1580 430 0 1 {name=l123 lab=tap31}
C {lab_pin.sym} 1580 400 0 1 {name=l124 lab=vss}
T {as MT1} 1620 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 400 0 0 {name=MT32 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l125 lab=tap31}
C {lab_pin.sym} 1800 400 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 1840 430 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1840 400 0 1 {name=l128 lab=vss}
T {as MT1} 1880 360 0 0 0.15 0.15 {}
T {ramp capacitor} 2260 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -200 0 0 {name=CR model=cap_mim_m3_1 W=49 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 1 {name=l129 lab=ramp}
C {lab_pin.sym} 2300 -170 0 1 {name=l130 lab=vdd}
T {about 5 pF for 1.7 ms at tt, bottom plate on vdd} 2360 -240 0 0 0.15 0.15 {}
T {trip detector} 2760 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -200 0 0 {name=MP1 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2780 -200 0 0 {name=l132 lab=ramp}
C {lab_pin.sym} 2820 -170 0 1 {name=l133 lab=done}
C {lab_pin.sym} 2820 -200 0 1 {name=l134 lab=vdd}
T {long L for a low through-current near the trip} 2860 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MN1 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l135 lab=done}
C {lab_pin.sym} 2780 0 0 0 {name=l136 lab=ramp}
C {lab_pin.sym} 2820 30 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l138 lab=vss}
T {trip near vdd/2 with MP1 at tt} 2860 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 200 0 0 {name=CD model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 170 0 1 {name=l139 lab=done}
C {lab_pin.sym} 2800 230 0 1 {name=l140 lab=vss}
T {holds done low while the supply ramps, against the coupling from ramp and vdd} 2860 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 400 0 0 {name=MF L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l141 lab=ramp}
C {lab_pin.sym} 2780 400 0 0 {name=l142 lab=done}
C {lab_pin.sym} 2820 430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2820 400 0 1 {name=l144 lab=vss}
T {positive feedback snaps ramp to vss once done rises, no chatter} 2860 360 0 0 0.15 0.15 {}
T {output} 3260 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -200 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 3280 -200 0 0 {name=l146 lab=done}
C {lab_pin.sym} 3320 -170 0 1 {name=l147 lab=rst}
C {lab_pin.sym} 3320 -200 0 1 {name=l148 lab=vdd}
T {minimum size, the load is a few fF of switch gates} 3360 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 0 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l149 lab=rst}
C {lab_pin.sym} 3280 0 0 0 {name=l150 lab=done}
C {lab_pin.sym} 3320 30 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3320 0 0 1 {name=l152 lab=vss}
T {minimum size, pulls rst and CH to vss within microseconds} 3360 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 200 0 0 {name=CH model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 170 0 1 {name=l153 lab=rst}
C {lab_pin.sym} 3300 230 0 1 {name=l154 lab=vdd}
T {about 0.1 pF makes rst follow vdd during the ramp, before MP2 conducts at ss_cold} 3360 160 0 0 0.15 0.15 {}
