reset timer release after a 100 us supply ramp

* supply ramp and block current sense
vdd vdd 0 pwl(0 0 100u {vdd})
vsense vdd vdd_reset 0

* vbn from a 100 nA diode
iref vdd vbn 100n
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 mult=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

xdut vbn rst vdd_reset 0 reset
cload rst 0 10f

.save v(rst) i(vsense)
.tran 1u 7m 0 2u

* release time from the end of the ramp
.meas tran t_fall when v(rst)='vdd/2' fall=1
.meas tran t_release_ms param='(t_fall - 100u) * 1e3'

* levels before and after the release
.meas tran rst_high_v find v(rst) at=0.5m
.meas tran rst_low find v(rst) at=6m
.meas tran rst_low_mv param='abs(rst_low) * 1e3'
.meas tran rst_late_peak max v(rst) from=4m to=7m
.meas tran rst_late_peak_mv param='abs(rst_late_peak) * 1e3'

* supply current of the block, while the capacitor ramps and settled
.meas tran i_ramp avg i(vsense) from=0.2m to=1m
.meas tran iramp_na param='abs(i_ramp) * 1e9'
.meas tran i_settled avg i(vsense) from=5m to=6m
.meas tran ireset_na param='abs(i_settled) * 1e9'

.end
