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
L 4 -120 80 -100 80 {}
L 4 100 -80 120 -80 {}
L 4 100 80 120 80 {}
L 4 -40 -140 -40 -120 {}
L 4 40 -140 40 -120 {}
L 4 -40 120 -40 140 {}
L 4 40 120 40 140 {}
L 4 0 120 0 140 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ga dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=gb dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=outa dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=outb dir=inout}
B 5 -42.5 137.5 -37.5 142.5 {name=vpw dir=inout}
B 5 37.5 137.5 42.5 142.5 {name=vnw dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=rst dir=inout}
B 5 -42.5 -142.5 -37.5 -137.5 {name=vdd dir=inout}
B 5 37.5 -142.5 42.5 -137.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 60 -150 0 0 0.2 0.2 {}
T {ga} -95 -90 0 0 0.15 0.15 {}
T {gb} -95 70 0 0 0.15 0.15 {}
T {outa} 60 -90 0 0 0.15 0.15 {}
T {outb} 60 70 0 0 0.15 0.15 {}
T {vpw} -50 100 0 0 0.15 0.15 {}
T {rst} -10 100 0 0 0.15 0.15 {}
T {vnw} 30 100 0 0 0.15 0.15 {}
T {vdd} -50 -115 0 0 0.15 0.15 {}
T {vss} 30 -115 0 0 0.15 0.15 {}
