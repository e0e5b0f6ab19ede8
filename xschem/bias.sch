v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode} -40 -260 0 0 0.3 0.3 {}
T {mid-supply divider} 360 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vbn}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vmid}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_generic_m1.sym} 0 -120 0 0 {name=R1 W=1 L=1 model=res_generic_m1 mult=1}
T {metal strap, joins iref and vbn into one node} 20 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -150 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 0 -90 0 1 {name=l2 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNREF L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W=1 L=4, the unit that the dda and reset mirrors copy} 60 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=vbn}
C {lab_pin.sym} -20 100 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MPTOP L=6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 1/6 holds the divider near 30 nA at ff_hot, LVT still settles vmid within 1 ms at ss_cold} 460 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l8 lab=vmid}
C {lab_pin.sym} 420 -70 0 1 {name=l9 lab=vmid}
C {lab_pin.sym} 420 -100 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MPBOT L=6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MPTOP, its own n-well at vmid keeps VSB = 0} 460 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 1 {name=l11 lab=vmid}
C {lab_pin.sym} 380 100 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 420 130 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l14 lab=vmid}
