v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=b dir=inout}
T {@symname} -45 -10 0 0 0.3 0.3 {}
T {@name} 40 -45 0 0 0.2 0.2 {}
T {a} -55 -20 0 0 0.15 0.15 {}
T {b} 45 -20 0 0 0.15 0.15 {}
