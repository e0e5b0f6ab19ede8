* core, extracted by Magic
.subckt core ga outa rst vdd vss
X0 outa ga vss vpw sky130_fd_pr__nfet_01v8_lvt ad=1.6675 pd=11.79 as=3.335 ps=23.58 w=11.5 l=2.6
X1 outa ga vdd vnw sky130_fd_pr__pfet_01v8_lvt ad=2.50125 pd=17.54
+ as=5.0025 ps=35.08 w=17.25 l=2.6
X2 outa rst ga outa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X3 vnw vpw vss sky130_fd_pr__res_xhigh_po_0p35 l=502.37
C0 vnw vss 5.8355e-13
C1 ga vdd 13.5604f
Rwire0 vss 0 2.5k
.ends core
