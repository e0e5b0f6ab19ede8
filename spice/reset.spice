* the power-on timer serves every hold, the restore and common-mode filters fire it
.subckt reset vbn outa outb vmid rst vdd vss
xtimer vbn vmid fire_restore fire_common done hold release vdd vss reset_timer
xpump vbn vmid release rst vdd vss reset_pump
xwindow vbn outa outb vmid cmhigh cmlow vdd vss reset_window
xdifferential vbn outa outb vmid diff_n vdd vss reset_differential
xrails vbn outa outb rail_n vdd vss reset_rails
xrestore vbn vmid diff_n rail_n done fire_common fire_restore vdd vss reset_restore
xcommon vbn vmid cmhigh cmlow release fire_common vdd vss reset_common
.ends
