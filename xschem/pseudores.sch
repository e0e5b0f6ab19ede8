v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum width, the drain junction leakage sets R, so a small drain gives the most ohms} 60 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=mid}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPB L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror of MPA for symmetry, L=4 keeps channel leakage well below the junctions at ff_hot} 60 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=b}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=b}
