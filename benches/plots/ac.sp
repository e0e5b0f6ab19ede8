julvane plot_ac: differential gain from 10 mHz to 1 MHz
.include ../../spice/core.spice
.include ../../spice/channel.spice
.include ../../spice/reset.spice
.include ../fixture.spice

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
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rst_op_mv = 1000*abs(v(xchannel.rst))
echo "rst_op_mv = $&rst_op_mv"

ac dec 20 0.01 1meg
let gain_db = db(v(outp) - v(outn))
let phase_deg = 180/pi*cph(v(outp) - v(outn))
wrdata gain.txt gain_db phase_deg
meas ac gain_40hz_db find gain_db at=40
let edge = gain_40hz_db - 3
meas ac f_high_pass_simulator_hz when gain_db=edge rise=1
meas ac f_low_pass_hz when gain_db=edge fall=1
.endc
.end
