julvane plot_noise: input-referred noise density from 0.1 Hz to 10 kHz, electrode resistors noiseless
.include ../../spice/core.spice
.include ../../spice/channel.spice
.include ../../spice/reset.spice
.include ../fixture.spice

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
* default sparse solver, since klu breaks .noise
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rst_op_mv = 1000*abs(v(xchannel.rst))
echo "rst_op_mv = $&rst_op_mv"

noise v(outp, outn) vd dec 20 0.1 10k
setplot noise2
let vn_total_uvrms = 1e6*inoise_total
echo "vn_total_uvrms = $&vn_total_uvrms"
setplot noise1
let density_nv = 1e9*inoise_spectrum
wrdata noise.txt density_nv
* 20 points a decade from 0.1 Hz, so 1 Hz and 100 Hz are points 20 and 60
let vn_1hz_nv = density_nv[20]
let vn_100hz_nv = density_nv[60]
let check_1hz = frequency[20]
let check_100hz = frequency[60]
echo "point_1hz_hz = $&check_1hz"
echo "point_100hz_hz = $&check_100hz"
echo "vn_1hz_nv = $&vn_1hz_nv"
echo "vn_100hz_nv = $&vn_100hz_nv"
.endc
.end
