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
C {iopin.sym} -400 -120 0 0 {name=p5 lab=diff_n}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
T {differential overload} -40 -200 0 0 0.3 0.3 {}
T {each pair balances where its weak side is n UT ln 10 above the strong side, about 75 mV at tt, so the summed pairs trip at about 150 mV of differential output} -40 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MDPAW L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=posx}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outa}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=dpa_tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vbn}
T {one tenth of the strong side} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MDPAS L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=posy}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vmid}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=dpa_tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MDPA1 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=dpa_tail}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=dpa_2}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {two L=16 in series, about 2 nA} 860 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 0 0 0 {name=MDPA2 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l13 lab=dpa_2}
C {lab_pin.sym} 1040 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1080 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1080 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MDPBW L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=posx}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=vmid}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=dpb_tail}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MDPBS L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=posy}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=dpb_tail}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MDPB1 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=dpb_tail}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 820 330 0 1 {name=l27 lab=dpb_2}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 300 0 0 {name=MDPB2 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 270 0 1 {name=l29 lab=dpb_2}
C {lab_pin.sym} 1040 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1080 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1080 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MDNAW L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=negx}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=outb}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=dna_tail}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MDNAS L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l37 lab=negy}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=vmid}
C {lab_pin.sym} 420 630 0 1 {name=l39 lab=dna_tail}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MDNA1 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l41 lab=dna_tail}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 820 630 0 1 {name=l43 lab=dna_2}
C {lab_pin.sym} 820 600 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 600 0 0 {name=MDNA2 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 570 0 1 {name=l45 lab=dna_2}
C {lab_pin.sym} 1040 600 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1080 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1080 600 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MDNBW L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=negx}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=vmid}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=dnb_tail}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=MDNBS L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l53 lab=negy}
C {lab_pin.sym} 380 900 0 0 {name=l54 lab=outa}
C {lab_pin.sym} 420 930 0 1 {name=l55 lab=dnb_tail}
C {lab_pin.sym} 420 900 0 1 {name=l56 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MDNB1 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l57 lab=dnb_tail}
C {lab_pin.sym} 780 900 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 820 930 0 1 {name=l59 lab=dnb_2}
C {lab_pin.sym} 820 900 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 900 0 0 {name=MDNB2 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 870 0 1 {name=l61 lab=dnb_2}
C {lab_pin.sym} 1040 900 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1080 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1080 900 0 1 {name=l64 lab=vss}
T {mirrors} -40 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MDPD L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=posy}
C {lab_pin.sym} 20 1230 0 1 {name=l67 lab=posy}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MDPO L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l70 lab=posy}
C {lab_pin.sym} 420 1230 0 1 {name=l71 lab=posx}
C {lab_pin.sym} 420 1200 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MDND L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l74 lab=negy}
C {lab_pin.sym} 820 1230 0 1 {name=l75 lab=negy}
C {lab_pin.sym} 820 1200 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MDNO L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 lab=negy}
C {lab_pin.sym} 1220 1230 0 1 {name=l79 lab=negx}
C {lab_pin.sym} 1220 1200 0 1 {name=l80 lab=vdd}
T {second stages} -40 1360 0 0 0.3 0.3 {}
T {a pmos of the mirror's size against a sink equal to one tail, so each trips where the mirror output meets the diode voltage} -40 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MDPS L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=posx}
C {lab_pin.sym} 20 1530 0 1 {name=l83 lab=diffpos}
C {lab_pin.sym} 20 1500 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1500 0 0 {name=MDPS1 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l85 lab=diffpos}
C {lab_pin.sym} 380 1500 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 420 1530 0 1 {name=l87 lab=dps_2}
C {lab_pin.sym} 420 1500 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1500 0 0 {name=MDPS2 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1470 0 1 {name=l89 lab=dps_2}
C {lab_pin.sym} 640 1500 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 680 1530 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 680 1500 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1700 0 0 {name=MDNS L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l94 lab=negx}
C {lab_pin.sym} 20 1730 0 1 {name=l95 lab=diffneg}
C {lab_pin.sym} 20 1700 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1700 0 0 {name=MDNS1 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l97 lab=diffneg}
C {lab_pin.sym} 380 1700 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 420 1730 0 1 {name=l99 lab=dns_2}
C {lab_pin.sym} 420 1700 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1700 0 0 {name=MDNS2 L=16 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1670 0 1 {name=l101 lab=dns_2}
C {lab_pin.sym} 640 1700 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 680 1730 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 680 1700 0 1 {name=l104 lab=vss}
T {either side} 960 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1600 0 0 {name=MPDIFFA L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 980 1600 0 0 {name=l106 lab=diffpos}
C {lab_pin.sym} 1020 1630 0 1 {name=l107 lab=diff_mid}
C {lab_pin.sym} 1020 1600 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1740 0 0 {name=MPDIFFB L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1710 0 1 {name=l109 lab=diff_mid}
C {lab_pin.sym} 980 1740 0 0 {name=l110 lab=diffneg}
C {lab_pin.sym} 1020 1770 0 1 {name=l111 lab=diff_n}
C {lab_pin.sym} 1020 1740 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1880 0 0 {name=MNDIFFA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1850 0 1 {name=l113 lab=diff_n}
C {lab_pin.sym} 980 1880 0 0 {name=l114 lab=diffpos}
C {lab_pin.sym} 1020 1910 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1020 1880 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1880 0 0 {name=MNDIFFB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1850 0 1 {name=l117 lab=diff_n}
C {lab_pin.sym} 1240 1880 0 0 {name=l118 lab=diffneg}
C {lab_pin.sym} 1280 1910 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1280 1880 0 1 {name=l120 lab=vss}
