* core, extracted by Magic
.subckt core ga outa rst vdd vss
X0 outa ga vss vpw sky130_fd_pr__nfet_01v8_lvt ad=1.6675 pd=11.79 as=3.335 ps=23.58 w=11.5 l=2.6
C0 outa well_2_6_5_dw two femtofarads
Rfloat0 well_2_6_5_dw 0 1e15
.ends core
