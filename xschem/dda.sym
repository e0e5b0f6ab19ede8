v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 80 -100 80 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=outa dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=outb dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=vmid dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=vbn dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=vpw dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=vnw dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 20 -150 0 0 0.2 0.2 {}
T {outa} -95 -90 0 0 0.15 0.15 {}
T {outb} -95 -50 0 0 0.15 0.15 {}
T {vmid} -95 -10 0 0 0.15 0.15 {}
T {vbn} -95 70 0 0 0.15 0.15 {}
T {vnw} 65 -50 0 0 0.15 0.15 {}
T {vpw} 65 30 0 0 0.15 0.15 {}
T {vdd} -10 -115 0 0 0.15 0.15 {}
T {vss} -10 100 0 0 0.15 0.15 {}
