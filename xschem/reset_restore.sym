v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 40 100 40 {}
L 4 80 0 100 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vbn dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vmid dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=diff_n dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=rail_n dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=done dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=fire_common dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=fire_restore dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -50 50 0 0 0.3 0.3 {}
T {@name} 20 -130 0 0 0.2 0.2 {}
T {vbn} -75 -90 0 0 0.15 0.15 {}
T {vmid} -75 -50 0 0 0.15 0.15 {}
T {diff_n} -75 -10 0 0 0.15 0.15 {}
T {rail_n} -75 30 0 0 0.15 0.15 {}
T {done} -75 70 0 0 0.15 0.15 {}
T {fire_common} 10 -10 0 0 0.15 0.15 {}
T {fire_restore} 10 30 0 0 0.15 0.15 {}
T {vdd} -10 -95 0 0 0.15 0.15 {}
T {vss} -10 80 0 0 0.15 0.15 {}
