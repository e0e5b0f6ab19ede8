v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vbn dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vmid dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=release dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=rst dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 30 0 0 0.3 0.3 {}
T {@name} 20 -110 0 0 0.2 0.2 {}
T {vbn} -75 -50 0 0 0.15 0.15 {}
T {vmid} -75 -10 0 0 0.15 0.15 {}
T {release} -75 30 0 0 0.15 0.15 {}
T {rst} 55 -10 0 0 0.15 0.15 {}
T {vdd} -10 -75 0 0 0.15 0.15 {}
T {vss} -10 60 0 0 0.15 0.15 {}
