.subckt core ga gb outa outb vmid vbn rst vdd vss
xota ga gb outa outb vpw vnw rst vdd vss ota
xdda outa outb vmid vbn vpw vnw vdd vss dda
xloads ga gb outa outb vpw vnw vss core_loads
.ends

* estimated wiring and well loads until core is drawn
.subckt core_loads ga gb outa outb vpw vnw vss
cga ga vss 20f
cgb gb vss 20f
couta outa vss 30f
coutb outb vss 30f
* p-well over deep n-well, about 1000 um2 at 0.1 fF/um2, and its wiring
cvpw vpw vnw 120f
cvpws vpw vss 20f
* n-well and deep n-well to substrate
cvnw vnw vss 250f
.ends
