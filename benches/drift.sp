julvane drift: output common mode after the supply moves across its range, once started
.include ../spice/core.spice
.include ../spice/channel.spice
.include fixture.spice

* start at another supply, then move to the corner's supply between 10 and 110 ms
.param start=0.6
vdd vdd 0 pwl(0 0 100u {start} 10m {start} 110m {vdd})
* reference ramps with the supply, as in the startup bench
iref vdd iref pwl(0 0 100u 100n)

vp sp 0 0
vn sn 0 0
xep sp inp electrode
xen sn inn electrode
xchannel inp inn outp outn iref vmid vdd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p

.control
* single-threaded, so a rerun repeats exactly
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "run vocm_error_mv" > worst.txt

* from the other end of the 0.55 to 0.65 V range, and from 0.60 V
* at 0.60 V the two starts are the same run, so it runs once
let other = 1.2 - @vdd[pwl][7]
if abs(other - 0.6) < 1e-6
  set starts = ( 0.6 )
else
  set starts = ( $&other 0.6 )
end
foreach start $starts
  alterparam start = $start
  reset
  * gear integration, because a trapezoidal step at a reset hold once landed on a false solution of the
  * poly resistor model, whose resistance turns negative beyond about 1 kV. The KLU solver is used because
  * the default one took 25 times longer at tt with the reset block's nodes near 1e-30 V.
  option gmin=1e-18 method=gear klu noopiter
  tran 50u 150m 0 50u
  let error = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
  meas tran vocm_error_mv find error at=130m
  echo "$start $&vocm_error_mv" >> worst.txt
  let rst = v(xchannel.rst)
  let supply = v(vdd)
  wrdata rst_{$start}.txt rst supply
end
meas tran vpw_v find v(xchannel.xcore.vpw) at=130m
.endc
.end
