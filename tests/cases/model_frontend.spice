.subckt other ga inp
xcina ga inp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1 m=1
.ends

.subckt frontend inp inn ga gb outa outb
xcina ga inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
+ mult=22 m=22
xcinb gb inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=22 m=22
.ends
