* core, extracted by Magic
.subckt core ga outa rst vdd vss
X0 outa ga vss vpw sky130_fd_pr__nfet_01v8_lvt ad=1.6675 pd=11.79 as=3.335 ps=23.58 w=11.5 l=2.6
X2 outa rst ga outa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
C0 outa well_2_6_5_dw 2.18716e-15
C1 vss well_2_6_5_dw 1.38493e-14
Rfloat0 well_2_6_5_dw 0 1e15
.ends core
