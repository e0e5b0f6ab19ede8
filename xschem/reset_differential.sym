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
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbn dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=outa dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=outb dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vmid dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=diff_n dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -60 40 0 0 0.3 0.3 {}
T {@name} 20 -110 0 0 0.2 0.2 {}
T {vbn} -75 -70 0 0 0.15 0.15 {}
T {outa} -75 -30 0 0 0.15 0.15 {}
T {outb} -75 10 0 0 0.15 0.15 {}
T {vmid} -75 50 0 0 0.15 0.15 {}
T {diff_n} 40 -10 0 0 0.15 0.15 {}
T {vdd} -10 -75 0 0 0.15 0.15 {}
T {vss} -10 60 0 0 0.15 0.15 {}
