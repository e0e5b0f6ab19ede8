julvane cmrr: differential over common-mode-to-differential gain at 50 Hz, one mismatch sample a run
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

vdd vdd 0 {vdd}
iref vdd iref 100n

vp sp 0 dc 0 ac 0.5
vn sn 0 dc 0 ac 0.5 180
xep sp inp electrode
xen sn inn electrode
xchannel inp inn outp outn iref vmid vdd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p


.control
* single-threaded, so a rerun repeats exactly
set num_threads=1
* the first plain Newton step from the zero guess once overflowed the poly resistor model of one
* mismatch sample, so the operating point starts from gmin stepping
option noopiter
op
let rst_op_mv = 1000*abs(v(xchannel.rst))
echo "rst_op_mv = $&rst_op_mv"

ac lin 1 50 50
let differential = mag(v(outp) - v(outn))
set differential = "$&differential"

* same sample, both electrodes in phase
alter @vn[acphase] = 0
ac lin 1 50 50
let common = mag(v(outp) - v(outn))/0.5

let cmrr_db = db($differential/common)
let adm_db = db($differential)
echo "cmrr_db = $&cmrr_db"
echo "adm_db = $&adm_db"
.endc
.end
