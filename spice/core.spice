* the dda's sense inputs have pins of their own, joined to the outputs one level up, so that a bench
* can cut the common-mode loop at the edge of the drawn core
.subckt core ga gb outa outb sensea senseb vmid vbn rst vdd vss
xota ga gb outa outb vpw vnw rst vdd vss ota
xdda sensea senseb vmid vbn vpw vnw vdd vss dda
.ends
