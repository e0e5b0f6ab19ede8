v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {the drain junction on a sets R, and the thick-oxide p+ sidewall leaks about 200 times less than the 1.8 V one} 60 -60 0 0 0.15 0.15 {}
T {minimum width and the longest binned length keep the off channel below the junction at ff_hot} 60 -40 0 0 0.15 0.15 {}
T {n-well, gate and source on b, so nothing on a reaches the substrate or a supply} 60 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=a}
