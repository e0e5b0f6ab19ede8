julvane mains_cm: re-fires and 40 Hz gain from power-up with 30 mV peak of 50 Hz common mode on both electrodes
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
* reference ramps with the supply, as in the startup bench
iref vdd iref dc 100n pwl(0 0 100u 100n)

* mains under both electrodes, and a 1 mVpp differential tone at 40 Hz
vmains mains 0 dc 0 sin(0 30m 50)
vp sp mains dc 0 ac 0.5 sin(0 0.25m 40)
vn sn mains dc 0 ac 0.5 180 sin(0 0.25m 40 0 0 180)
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

* small-signal gain at the operating point as the ac bench finds it
op
let rst_op_mv = 1000*abs(v(xchannel.rst))
echo "rst_op_mv = $&rst_op_mv"
ac lin 1 40 40
let ac_gain = mag(v(outp) - v(outn))
let ac_gain_db = db(ac_gain)
echo "ac_gain_db = $&ac_gain_db"
echo "frequency gain" > ac.txt
echo "40 $&ac_gain" >> ac.txt

* gmin, integration and solver as in the drift bench, for the reasons given there. The post fits the
* tone over the last 100 ms, which holds four periods of 40 Hz and five of 50 Hz.
option gmin=1e-18 method=gear klu noopiter
tran 20u 105m 0 20u

let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
let rst = v(xchannel.rst)
let supply = v(vdd)
wrdata rst_record.txt rst supply

let threshold = v(vdd)/2
meas tran rst_fall when rst=threshold fall=1 from=0.2m
let t_release_ms = 1000*rst_fall - 0.1
echo "t_release_ms = $&t_release_ms"
* the record must run 100 ms past the release: a measure past its end finds nothing, and the line
* that uses it then voids the run
let late = rst_fall + 100m
meas tran rst_late_v find rst at=$&late
let rst_late_mv = 1000*rst_late_v
echo "rst_late_mv = $&rst_late_mv"
let error = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
meas tran vocm_peak_mv max error from=5m
.endc
.end
