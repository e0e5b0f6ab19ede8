reset block: power-on hold, pump regulation, common-mode trigger with its filter and lockout, fast restore, thresholds
.include ../../spice/reset.spice

vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vsense vdd vdd_reset 0

* vbn from eight units fed 100 nA, ramped with the supply
.subckt unit d g s
xm d g s s sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.ends
iref vdd vbn dc 100n pwl(0 0 100u 100n)
xdiode1 vbn vbn 0 unit
xdiode2 vbn vbn 0 unit
xdiode3 vbn vbn 0 unit
xdiode4 vbn vbn 0 unit
xdiode5 vbn vbn 0 unit
xdiode6 vbn vbn 0 unit
xdiode7 vbn vbn 0 unit
xdiode8 vbn vbn 0 unit

* outputs around vmid, common mode and differential in mV
* 20 ms +37.5 held to 60 ms (one fire, then locked out), 64 ms 134 differential (no fire),
* 71 ms 200 differential (fires), 78 ms both outputs 80 mV above vss, 88 ms both 80 mV below vdd,
* from 98 ms triangles through the window edges at 0 and 150 mV differential, then through the
* restore threshold and the two rail thresholds, each short of the 2 ms restore filter
.param low = {0.08 - vdd/2}
.param high = {vdd/2 - 0.08}
.param railhi1 = {vdd/2 - 0.15}
.param railhi2 = {vdd/2 - 0.05}
emid vmid 0 vdd 0 0.5
vcm cm 0 pwl(0 0 20m 0 20.01m 37.5m 60m 37.5m 60.01m 0
+ 78m 0 78.01m {low} 86m {low} 86.01m 0 88m 0 88.01m {high} 96m {high} 96.01m 0
+ 98m 0 98.01m 12m 98.6m 32m 99.2m 12m 99.21m 0 100m 0 100.01m -12m 100.6m -32m 101.2m -12m 101.21m 0
+ 102m 0 102.01m 12m 102.6m 32m 103.2m 12m 103.21m 0 104m 0 104.01m -12m 104.6m -32m 105.2m -12m 105.21m 0
+ 109m 0 109.01m {railhi1} 109.6m {railhi2} 110.2m {railhi1} 110.21m 0
+ 111m 0 111.01m {-railhi1} 111.6m {-railhi2} 112.2m {-railhi1} 112.21m 0)
vdm dm 0 pwl(0 0 64m 0 64.01m 67m 70m 67m 70.01m 0 71m 0 71.01m 100m 76m 100m 76.01m 0
+ 102m 0 102.01m 75m 103.2m 75m 103.21m 0 104m 0 104.01m 75m 105.2m 75m 105.21m 0
+ 106m 0 106.01m 50m 106.6m 100m 107.2m 50m 107.21m 0)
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

.save v(vdd) v(rst) v(ga) v(outa) v(outb) v(cm) v(dm) i(vsense) v(xdut.cmhigh) v(xdut.cmlow)
+ v(xdut.diff_n) v(xdut.xrails.railhigh) v(xdut.xrails.raillow) v(xdut.xcommon.armed) v(xdut.xpump.ring1) v(xdut.release)

.control
set num_threads=1

* operating point with no nodeset, settled state expected; noopiter, because the first plain iteration
* meets a singular matrix at the pump's phase nodes at ss_cold before gmin stepping
option noopiter
op
let rst_op_mv = 1000*abs(v(rst))
echo "rst_op_mv = $&rst_op_mv"

* every figure below is from the transient at gmin 1e-18; gear rather than trapezoidal integration, under
* which one step at a hold's start once landed on a false solution of the poly resistor model at 4 kV, and the KLU
* solver, where the default one took 25 times longer at tt
option gmin=1e-18 method=gear klu
tran 10u 113m 0 10u

* power-on hold
meas tran vdd_end find v(vdd) at=4m
let half = vdd_end/2
meas tran t_fall when v(rst)=half fall=1
let t_release_ms = 1000*(t_fall - 100u)
echo "t_release_ms = $&t_release_ms"
* droop between top-ups over 0.4 ms that end 0.1 ms ahead of the release edge, which starts slowly
meas tran t_release_edge when v(xdut.release)=half rise=1 from=0.3m
let hold_from = t_release_edge - 0.5m
let hold_to = t_release_edge - 0.1m
meas tran rst_hold_min min v(rst) from=$&hold_from to=$&hold_to
meas tran rst_hold_max max v(rst) from=$&hold_from to=$&hold_to
let rst_hold_v = rst_hold_min
let rst_droop_v = rst_hold_max - rst_hold_min
echo "rst_hold_v = $&rst_hold_v"
echo "rst_droop_v = $&rst_droop_v"
let settle = 1000*abs(v(ga) - v(outa))
meas tran gate_settle_mv find settle at=t_fall
echo "gate_settle_mv = $&gate_settle_mv"
meas tran rst_low find v(rst) at=19m
let rst_low_mv = 1000*abs(rst_low)
echo "rst_low_mv = $&rst_low_mv"
meas tran i_static avg i(vsense) from=15m to=19m
let supply_na = 1e9*abs(i_static)
echo "supply_na = $&supply_na"

* the ring must stand still from the release until the next fire, with ring1 held high
let still_from = t_fall + 50u
meas tran ring_min min v(xdut.xpump.ring1) from=$&still_from to=19m
let ring_after_release = ring_min lt half
echo "ring_after_release = $&ring_after_release"

* window edges from the triangles, each edge the mean of its two crossings
let cmh = v(xdut.cmhigh)
let cml = v(xdut.cmlow)
let cmmv = 1000*v(cm)
meas tran th1 when cmh=half rise=1 from=98m to=99.3m
meas tran th2 when cmh=half fall=1 from=98m to=99.3m
meas tran tl1 when cml=half rise=1 from=100m to=101.3m
meas tran tl2 when cml=half fall=1 from=100m to=101.3m
meas tran td1 when cmh=half rise=1 from=102m to=103.3m
meas tran td2 when cmh=half fall=1 from=102m to=103.3m
meas tran te1 when cml=half rise=1 from=104m to=105.3m
meas tran te2 when cml=half fall=1 from=104m to=105.3m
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

* restore and rail thresholds, as differential output and as distance from the rail
let diffn = v(xdut.diff_n)
let railh = v(xdut.xrails.railhigh)
let raill = v(xdut.xrails.raillow)
let dmmv = 2000*v(dm)
let outmv = 1000*v(outa)
meas tran tr1 when diffn=half fall=1 from=106m to=107.3m
meas tran tr2 when diffn=half rise=1 from=106m to=107.3m
meas tran dr1 find dmmv at=tr1
meas tran dr2 find dmmv at=tr2
let restore_threshold_mv = (dr1 + dr2)/2
echo "restore_threshold_mv = $&restore_threshold_mv"
meas tran tu1 when railh=half rise=1 from=109m to=110.3m
meas tran tu2 when railh=half fall=1 from=109m to=110.3m
meas tran ou1 find outmv at=tu1
meas tran ou2 find outmv at=tu2
let rail_high_mv = 1000*vdd_end - (ou1 + ou2)/2
echo "rail_high_mv = $&rail_high_mv"
meas tran tw1 when raill=half rise=1 from=111m to=112.3m
meas tran tw2 when raill=half fall=1 from=111m to=112.3m
meas tran ow1 find outmv at=tw1
meas tran ow2 find outmv at=tw2
let rail_low_mv = (ow1 + ow2)/2
echo "rail_low_mv = $&rail_low_mv"

* the arm timer from the power-on release, with the common mode inside
meas tran t_armed when v(xdut.xcommon.armed)=half rise=1 from=$&t_fall to=19m
let arm_ms = 1000*(t_armed - t_fall)
echo "arm_ms = $&arm_ms"

* every rising and falling edge of rst after the power-on hold, from a uniform record
set half_v = "$&half"
linearize v(rst)
let high = v(rst) gt $half_v
let points = length(high)
let rises = vector(40)*0 - 1
let falls = vector(40)*0 - 1
let nrise = 0
let nfall = 0
let i = 1
while i < points
  if time[i] > 5m
    if high[i] > high[i-1]
      if nrise < 40
        let rises[nrise] = time[i]
      end
      let nrise = nrise + 1
    end
    if high[i] < high[i-1]
      if nfall < 40
        let falls[nfall] = time[i]
      end
      let nfall = nfall + 1
    end
  end
  let i = i + 1
end

* fires within each case
let fires_held = 0
let fires_134 = 0
let fires_200 = 0
let fires_rail_low = 0
let fires_rail_high = 0
let fires_triangles = 0
let fires_early = 0
let t_held = -1
let hold_held = -1
let t_200 = -1
let k = 0
while k < nrise
  if k < 40
    let t = rises[k]
    if t < 20m
      let fires_early = fires_early + 1
    end
    if t > 20m
      if t < 64m
        if fires_held eq 0
          let t_held = t
          let hold_held = falls[k] - t
        end
        let fires_held = fires_held + 1
      end
    end
    if t > 64m
      if t < 71m
        let fires_134 = fires_134 + 1
      end
    end
    if t > 71m
      if t < 78m
        if fires_200 eq 0
          let t_200 = t
        end
        let fires_200 = fires_200 + 1
      end
    end
    if t > 78m
      if t < 88m
        let fires_rail_low = fires_rail_low + 1
      end
    end
    if t > 88m
      if t < 98m
        let fires_rail_high = fires_rail_high + 1
      end
    end
    if t > 98m
      let fires_triangles = fires_triangles + 1
    end
  end
  let k = k + 1
end

let cm_filter_ms = 1000*(t_held - 20m)
let hold_ms = 1000*hold_held
let restore_filter_ms = 1000*(t_200 - 71m)
echo "fires_early = $&fires_early"
echo "fires_held = $&fires_held"
echo "cm_filter_ms = $&cm_filter_ms"
echo "hold_ms = $&hold_ms"
echo "fires_134 = $&fires_134"
echo "fires_200 = $&fires_200"
echo "restore_filter_ms = $&restore_filter_ms"
echo "fires_rail_low = $&fires_rail_low"
echo "fires_rail_high = $&fires_rail_high"
echo "fires_triangles = $&fires_triangles"
.endc
.end
