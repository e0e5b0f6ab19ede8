julvane noise: input-referred noise from 1 to 200 Hz, electrode resistors noiseless
.include ../spice/core.spice
.include ../spice/channel.spice
.include ../spice/reset.spice
.include fixture.spice

vdd vdd 0 {vdd}
iref vdd iref 100n

vn sn 0 0
vd sp sn dc 0 ac 1
xep sp inp electrode
xen sn inn electrode
xchannel inp inn outp outn iref vmid vdd 0 channel
cloadp outp 0 2p
cloadn outn 0 2p


.control
* single-threaded, so a rerun repeats exactly
set num_threads=1
op
let rst_op_mv = 1000*abs(v(xchannel.rst))
echo "rst_op_mv = $&rst_op_mv"

noise v(outp, outn) vd dec 20 1 200
setplot noise2
let vn_in_uvrms = 1e6*inoise_total
echo "vn_in_uvrms = $&vn_in_uvrms"
setplot noise1
* 20 points a decade from 1 Hz, so 1 Hz and 100 Hz are points 0 and 40
let vn_1hz_nv = 1e9*inoise_spectrum[0]
let vn_100hz_nv = 1e9*inoise_spectrum[40]
echo "vn_1hz_nv = $&vn_1hz_nv"
echo "vn_100hz_nv = $&vn_100hz_nv"
.endc
.end
