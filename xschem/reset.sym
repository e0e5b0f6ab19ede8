v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=rst dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 20 -90 0 0 0.2 0.2 {}
T {vbn} -75 -10 0 0 0.15 0.15 {}
T {rst} 55 -10 0 0 0.15 0.15 {}
T {vdd} -10 -55 0 0 0.15 0.15 {}
T {vss} -10 40 0 0 0.15 0.15 {}
