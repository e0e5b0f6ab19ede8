julvane ac: differential gain at 40 Hz, band edges, operating point, iref compliance and well junction share
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

vdd vdd 0 {vdd}
iref vdd iref 100n

* differential drive through the electrodes, electrodes at 0 V
vp sp 0 dc 0 ac 0.5
vn sn 0 dc 0 ac 0.5 180
xep sp inp electrode
xen sn inn electrode
xchannel inp inn outp outn iref vmid vdd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p


* a bare ota at the channel's well voltages, for the junction current
xprobe pga pgb pouta poutb pvpw pvnw vddprobe vddprobe 0 ota
vddprobe vddprobe 0 {vdd}
vprobepw pvpw 0 0
vprobenw pvnw 0 {vdd}

.control
* single-threaded, so a rerun repeats exactly
set num_threads=1
op
let vocm = (v(outp) + v(outn))/2
let vocm_op_mv = 1000*abs(vocm - v(vdd)/2)
let vpw_v = v(xchannel.xcore.vpw)
let vnw_v = v(xchannel.xcore.vnw)
let vmid_error_mv = 1000*abs(v(vmid) - v(vdd)/2)
let rst_op_mv = 1000*abs(v(xchannel.rst))
let iref_compliance_mv = 1000*(v(vdd) - v(iref))
echo "vocm_op_mv = $&vocm_op_mv"
echo "rst_op_mv = $&rst_op_mv"
echo "iref_compliance_mv = $&iref_compliance_mv"
echo "vmid_error_mv = $&vmid_error_mv"
echo "vpw_v = $&vpw_v"
echo "vnw_v = $&vnw_v"

alter vprobepw dc = $&vpw_v
alter vprobenw dc = $&vnw_v
op
* both wells: the p-well sources current into the nmos junctions, the n-well sinks it from the pmos ones
let junction = abs(i(vprobepw)) + abs(i(vprobenw))
let ota = -i(vddprobe)
let junction_share_pct = 100*junction/ota
echo "junction_share_pct = $&junction_share_pct"
let iota_ua = 1e6*ota
echo "iota_ua = $&iota_ua"

ac dec 20 0.01 10meg
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=40
* the high-pass edge here is set by the default gmin across the gate junctions, so it is the simulator's figure
let edge = gain_db - 3
meas ac f_high_pass_simulator_hz when gain=edge rise=1
meas ac f_low_pass_hz when gain=edge fall=1
.endc
.end
