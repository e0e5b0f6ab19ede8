reset timer release after a 100 us supply ramp, and its re-fire on a lost output common mode

* supply ramp and block current sense
vdd vdd 0 pwl(0 0 100u {vdd})
vsense vdd vdd_reset 0

* vbn from a 100 nA diode
iref vdd vbn 100n
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 mult=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* channel outputs around vmid
* 8 to 18 ms: +-100 mV differential, 20 to 30 ms: +80 mV common mode,
* 36 to 46 ms: -80 mV common mode, 52 to 62 ms: +20 mV common mode
emid vmid 0 vdd 0 0.5
vouta outa vmid pwl(0 0 8m 0 8.01m 0.1 18m 0.1 18.01m 0 20m 0 20.01m 0.08 30m 0.08 30.01m 0
+ 36m 0 36.01m -0.08 46m -0.08 46.01m 0 52m 0 52.01m 0.02 62m 0.02 62.01m 0)
voutb outb vmid pwl(0 0 8m 0 8.01m -0.1 18m -0.1 18.01m 0 20m 0 20.01m 0.08 30m 0.08 30.01m 0
+ 36m 0 36.01m -0.08 46m -0.08 46.01m 0 52m 0 52.01m 0.02 62m 0.02 62.01m 0)

xdut vbn outa outb vmid rst vdd_reset 0 reset
cload rst 0 10f

.save v(vdd) v(rst) i(vsense)

.control

* power-up, the outputs sit at vmid until 8 ms
tran 1u 7m 0 2u
meas tran vdd_end find v(vdd) at=7m
let threshold = vdd_end/2

* release time from the end of the ramp
meas tran t_fall when v(rst)=$&threshold fall=1
let t_release_ms = (t_fall - 100u) * 1e3
echo "t_release_ms = $&t_release_ms"

* levels before and after the release
meas tran rst_high_v find v(rst) at=0.5m
meas tran rst_low find v(rst) at=6m
let rst_low_mv = abs(rst_low) * 1e3
echo "rst_low_mv = $&rst_low_mv"
meas tran rst_late_peak max v(rst) from=4m to=7m
let rst_late_peak_mv = abs(rst_late_peak) * 1e3
echo "rst_late_peak_mv = $&rst_late_peak_mv"

* supply current of the block, while the capacitor ramps and settled
meas tran i_ramp avg i(vsense) from=0.2m to=1m
let iramp_na = abs(i_ramp) * 1e9
echo "iramp_na = $&iramp_na"
meas tran i_settled avg i(vsense) from=5m to=6m
let ireset_na = abs(i_settled) * 1e9
echo "ireset_na = $&ireset_na"

* the four output cases in one run
tran 5u 64m 0 5u
meas tran vdd_end find v(vdd) at=7m
let threshold = vdd_end/2
meas tran differential_peak max v(rst) from=8m to=19m
let refire_differential = differential_peak gt threshold
echo "refire_differential = $&refire_differential"

meas tran t_high when v(rst)=$&threshold rise=1 from=20m
let refire_delay_ms = (t_high - 20.01m) * 1e3
echo "refire_delay_ms = $&refire_delay_ms"
meas tran t_high_release when v(rst)=$&threshold fall=1 from=$&t_high
let refire_hold_ms = (t_high_release - t_high) * 1e3
echo "refire_hold_ms = $&refire_hold_ms"

meas tran t_low when v(rst)=$&threshold rise=1 from=36m
let refire_low_delay_ms = (t_low - 36.01m) * 1e3
echo "refire_low_delay_ms = $&refire_low_delay_ms"

meas tran small_peak max v(rst) from=52m to=64m
let refire_small = small_peak gt threshold
echo "refire_small = $&refire_small"

.endc
.end
