reset block: power-on hold, bootstrapped rst, common-mode re-fire with lockout, fast restore

* supply: dc value for the operating point, ramp for the transient
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vsense vdd vdd_reset 0

* vbn from eight units fed 100 nA
.subckt unit d g s
xm d g s s sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.ends
iref vdd vbn 100n
xdiode1 vbn vbn 0 unit
xdiode2 vbn vbn 0 unit
xdiode3 vbn vbn 0 unit
xdiode4 vbn vbn 0 unit
xdiode5 vbn vbn 0 unit
xdiode6 vbn vbn 0 unit
xdiode7 vbn vbn 0 unit
xdiode8 vbn vbn 0 unit

* outputs around vmid, common mode and differential in mV
* 5 ms +18 (stays in), 9 ms +27 (fires), 15 ms back, 16 ms -18, 20 ms -27, 26 ms back
* 27 ms +40 for 30 ms (one fire, then locked), 57 ms in, 60 ms +40 again (fires)
* 67 ms 134 differential (no fire), 74 ms 200 differential (fires)
* 81 ms both outputs 80 mV above vss, 92 ms both 80 mV below vdd
* from 105 ms slow triangles through the window edges, at 0 and 150 mV differential
.param low = {0.08 - vdd/2}
.param high = {vdd/2 - 0.08}
emid vmid 0 vdd 0 0.5
vcm cm 0 pwl(0 0 5m 0 5.01m 18m 9m 18m 9.01m 27m 15m 27m 15.01m 0 16m 0 16.01m -18m
+ 20m -18m 20.01m -27m 26m -27m 26.01m 0 27m 0 27.01m 40m 57m 40m 57.01m 0 60m 0
+ 60.01m 40m 66m 40m 66.01m 0 81m 0 81.01m {low} 91m {low} 91.01m 0 92m 0 92.01m {high}
+ 102m {high} 102.01m 0
+ 105m 12m 105.6m 32m 106.2m 12m 106.21m 0 108m 0 108.01m -12m 108.6m -32m 109.2m -12m 109.21m 0
+ 111m 0 111.01m 12m 111.6m 32m 112.2m 12m 112.21m 0 114m 0 114.01m -12m 114.6m -32m 115.2m -12m
+ 115.21m 0 117m 0)
vdm dm 0 pwl(0 0 67m 0 67.01m 67m 73m 67m 73.01m 0 74m 0 74.01m 100m 80m 100m 80.01m 0
+ 111m 0 111.01m 75m 112.2m 75m 112.21m 0 114m 0 114.01m 75m 115.2m 75m 115.21m 0 117m 0)
bouta outa 0 v=v(vmid)+v(cm)+v(dm)
boutb outb 0 v=v(vmid)+v(cm)-v(dm)

xdut vbn outa outb vmid rst vdd_reset 0 reset

* the two reset switches as load, gates behind 24 pF to 0 V
xota ga gb outa outb vpw vnw rst vdd 0 ota
vpw vpw 0 0.15
vnw vnw vdd -0.2
vzero zero 0 0
xcga ga zero sky130_fd_pr__cap_mim_m3_1 W=110 L=110 MF=1
xcgb gb zero sky130_fd_pr__cap_mim_m3_1 W=110 L=110 MF=1

.save v(vdd) v(rst) v(ga) v(outa) v(cm) v(dm) i(vsense) v(xdut.cmhigh) v(xdut.cmlow) v(xdut.armed) v(xdut.count)

.control
set num_threads=1

* operating point with no nodeset, settled state expected
op
let rst_op_mv = 1000*v(rst)
let armed_op_v = v(xdut.armed)
let count_op_v = v(xdut.count)
echo "rst_op_mv = $&rst_op_mv"
echo "armed_op_v = $&armed_op_v"
echo "count_op_v = $&count_op_v"

* every figure below is from the transient at gmin 1e-18; gear rather than trapezoidal integration, under
* which one step at a hold's start once landed on a false solution of the poly resistor model at 4 kV, and the KLU
* solver, where the default one took 25 times longer at tt
option gmin=1e-18 method=gear klu
tran 10u 117m 0 10u

* power-on hold
meas tran vdd_end find v(vdd) at=4m
let half = vdd_end/2
meas tran t_fall when v(rst)=half fall=1
let t_release_ms = 1000*(t_fall - 100u)
echo "t_release_ms = $&t_release_ms"
meas tran rst_early_v find v(rst) at=50u
echo "rst_early_v = $&rst_early_v"
meas tran rst_hold_min min v(rst) from=0.4m to=1.2m
meas tran rst_hold_max max v(rst) from=0.1m to=5m
let rst_hold_v = rst_hold_min
echo "rst_hold_v = $&rst_hold_v"
echo "rst_hold_max_v = $&rst_hold_max"
let settle = 1000*abs(v(ga) - v(outa))
meas tran gate_settle_mv find settle at=t_fall
echo "gate_settle_mv = $&gate_settle_mv"
meas tran rst_low find v(rst) at=4.9m
let rst_low_mv = 1000*abs(rst_low)
echo "rst_low_mv = $&rst_low_mv"
meas tran i_static avg i(vsense) from=4m to=5m
let supply_na = 1e9*abs(i_static)
echo "supply_na = $&supply_na"

* window edges from the triangles, each edge the mean of its two crossings
let cmh = v(xdut.cmhigh)
let cml = v(xdut.cmlow)
let cmmv = 1000*v(cm)
meas tran th1 when cmh=half rise=1 from=105m to=107m
meas tran th2 when cmh=half fall=1 from=105m to=107m
meas tran tl1 when cml=half rise=1 from=108m to=110m
meas tran tl2 when cml=half fall=1 from=108m to=110m
meas tran td1 when cmh=half rise=1 from=111m to=113m
meas tran td2 when cmh=half fall=1 from=111m to=113m
meas tran te1 when cml=half rise=1 from=114m to=116m
meas tran te2 when cml=half fall=1 from=114m to=116m
meas tran ch1 find cmmv at=th1
meas tran ch2 find cmmv at=th2
meas tran cl1 find cmmv at=tl1
meas tran cl2 find cmmv at=tl2
meas tran cd1 find cmmv at=td1
meas tran cd2 find cmmv at=td2
meas tran ce1 find cmmv at=te1
meas tran ce2 find cmmv at=te2
let window_high_mv = (ch1 + ch2)/2
let window_low_mv = -(cl1 + cl2)/2
let window_high_diff_mv = (cd1 + cd2)/2
let window_low_diff_mv = -(ce1 + ce2)/2
let window_shift_diff_mv = max(abs(window_high_diff_mv - window_high_mv), abs(window_low_diff_mv - window_low_mv))
echo "window_high_mv = $&window_high_mv"
echo "window_low_mv = $&window_low_mv"
echo "window_high_diff_mv = $&window_high_diff_mv"
echo "window_low_diff_mv = $&window_low_diff_mv"
echo "window_shift_diff_mv = $&window_shift_diff_mv"

* every rising and falling edge of rst after the power-on hold, from a uniform record
set half_v = "$&half"
linearize v(rst)
let high = v(rst) gt $half_v
let points = length(high)
let rises = vector(20)*0 - 1
let falls = vector(20)*0 - 1
let nrise = 0
let nfall = 0
let i = 1
while i < points
  if time[i] > 5m
    if high[i] > high[i-1]
      if nrise < 20
        let rises[nrise] = time[i]
      end
      let nrise = nrise + 1
    end
    if high[i] < high[i-1]
      if nfall < 20
        let falls[nfall] = time[i]
      end
      let nfall = nfall + 1
    end
  end
  let i = i + 1
end

* fires within each case, and the first one of each
let fires_in_high = 0
let fires_step_high = 0
let fires_in_low = 0
let fires_step_low = 0
let fires_lockout = 0
let fires_second = 0
let fires_134 = 0
let fires_200 = 0
let fires_rail_low = 0
let fires_rail_high = 0
let fires_triangles = 0
let t_step_high = -1
let t_step_low = -1
let t_second = -1
let t_200 = -1
let hold_step_high = -1
let rail_low_gap = -1
let rail_high_gap = -1
let k = 0
while k < nrise
  if k < 20
    let t = rises[k]
    let f = falls[k]
    if t > 5m
      if t < 9m
        let fires_in_high = fires_in_high + 1
      end
    end
    if t > 9m
      if t < 15m
        if fires_step_high eq 0
          let t_step_high = t
          let hold_step_high = f - t
        end
        let fires_step_high = fires_step_high + 1
      end
    end
    if t > 16m
      if t < 20m
        let fires_in_low = fires_in_low + 1
      end
    end
    if t > 20m
      if t < 26m
        if fires_step_low eq 0
          let t_step_low = t
        end
        let fires_step_low = fires_step_low + 1
      end
    end
    if t > 27m
      if t < 57m
        let fires_lockout = fires_lockout + 1
      end
    end
    if t > 60m
      if t < 67m
        if fires_second eq 0
          let t_second = t
        end
        let fires_second = fires_second + 1
      end
    end
    if t > 67m
      if t < 74m
        let fires_134 = fires_134 + 1
      end
    end
    if t > 74m
      if t < 81m
        if fires_200 eq 0
          let t_200 = t
        end
        let fires_200 = fires_200 + 1
      end
    end
    if t > 81m
      if t < 92m
        if fires_rail_low eq 1
          let rail_low_gap = t - falls[k-1]
        end
        let fires_rail_low = fires_rail_low + 1
      end
    end
    if t > 92m
      if t < 105m
        if fires_rail_high eq 1
          let rail_high_gap = t - falls[k-1]
        end
        let fires_rail_high = fires_rail_high + 1
      end
    end
    if t > 105m
      let fires_triangles = fires_triangles + 1
    end
  end
  let k = k + 1
end

let refire_delay_ms = 1000*(t_step_high - 9m)
let refire_delay_low_ms = 1000*(t_step_low - 20m)
let refire_hold_ms = 1000*hold_step_high
let second_delay_ms = 1000*(t_second - 60m)
let restore_delay_ms = 1000*(t_200 - 74m)
let rail_low_gap_ms = 1000*rail_low_gap
let rail_high_gap_ms = 1000*rail_high_gap
echo "fires_in_high = $&fires_in_high"
echo "fires_step_high = $&fires_step_high"
echo "refire_delay_ms = $&refire_delay_ms"
echo "refire_hold_ms = $&refire_hold_ms"
echo "fires_in_low = $&fires_in_low"
echo "fires_step_low = $&fires_step_low"
echo "refire_delay_low_ms = $&refire_delay_low_ms"
echo "fires_lockout = $&fires_lockout"
echo "fires_second = $&fires_second"
echo "second_delay_ms = $&second_delay_ms"
echo "fires_134 = $&fires_134"
echo "fires_200 = $&fires_200"
echo "restore_delay_ms = $&restore_delay_ms"
echo "fires_rail_low = $&fires_rail_low"
echo "rail_low_gap_ms = $&rail_low_gap_ms"
echo "fires_rail_high = $&fires_rail_high"
echo "rail_high_gap_ms = $&rail_high_gap_ms"
echo "fires_triangles = $&fires_triangles"
.endc
.end
