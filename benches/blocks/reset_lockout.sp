reset block: a common-mode error of 1.5 times the window held for 75 ms, removed, then applied again
.include ../../spice/reset.spice

vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})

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

* error from 25 ms to 100 ms, inside from 100 to 125 ms, error again from 125 ms; the outputs
* are ideal, so no hold recentres them and the lockout alone must stop a second fire
emid vmid 0 vdd 0 0.5
vcm cm 0 pwl(0 0 25m 0 25.01m 37.5m 100m 37.5m 100.01m 0 125m 0 125.01m 37.5m)
bouta outa 0 v=v(vmid)+v(cm)
boutb outb 0 v=v(vmid)+v(cm)

xdut vbn outa outb vmid rst vdd 0 reset

xota ga gb outa outb vpw vnw rst vdd 0 ota
vpw vpw 0 0.15
vnw vnw vdd -0.2
vzero zero 0 0
xcga ga zero sky130_fd_pr__cap_mim_m3_1 W=110 L=110 MF=1
xcgb gb zero sky130_fd_pr__cap_mim_m3_1 W=110 L=110 MF=1

.save v(vdd) v(rst)

.control
set num_threads=1
option gmin=1e-18 method=gear klu
tran 20u 160m 0 20u

meas tran vdd_end find v(vdd) at=4m
let half = vdd_end/2
set half_v = "$&half"
linearize v(rst)
let high = v(rst) gt $half_v
let points = length(high)
let fires_held = 0
let fires_cleared = 0
let fires_again = 0
let t_first = -1
let t_again = -1
let i = 1
while i < points
  if high[i] > high[i-1]
    if time[i] > 25m
      if time[i] < 100m
        if fires_held eq 0
          let t_first = time[i]
        end
        let fires_held = fires_held + 1
      end
    end
    if time[i] > 100m
      if time[i] < 125m
        let fires_cleared = fires_cleared + 1
      end
    end
    if time[i] > 125m
      if fires_again eq 0
        let t_again = time[i]
      end
      let fires_again = fires_again + 1
    end
  end
  let i = i + 1
end
let fire_delay_ms = 1000*(t_first - 25m)
let again_delay_ms = 1000*(t_again - 125m)
echo "fires_held = $&fires_held"
echo "fire_delay_ms = $&fire_delay_ms"
echo "fires_cleared = $&fires_cleared"
echo "fires_again = $&fires_again"
echo "again_delay_ms = $&again_delay_ms"
.endc
.end
