.subckt frontend inp inn ga gb outa outb
* 1 pF units, top plate on the gate so the bottom-plate load sits on the driven side
xcina ga inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=22 m=22
xcinb gb inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=22 m=22
xcfa ga outa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=2 m=2
xcfb gb outb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=2 m=2
xpra ga outa pseudores
xprb gb outb pseudores
.ends

* each half inverts, so outp comes from the half driven from inn
.subckt channel inp inn outp outn iref vmid vdd vss
xfrontend inp inn ga gb outn outp frontend
xcore ga gb outn outp outn outp vcm vbn rst vdd vss core
xbias iref vbn vmid vcm vdd vss bias
xreset vbn outn outp vmid rst vdd vss reset
.ends
