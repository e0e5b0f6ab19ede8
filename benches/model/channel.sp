julvane model: differential gain of the channel at 40 Hz, as in the ac bench
.include ../../spice/core.spice
.include ../../spice/channel.spice
.include ../../spice/reset.spice
.include ../fixture.spice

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

.control
set num_threads=1
op
let rst_op_mv = 1000*abs(v(xchannel.rst))
echo "rst_op_mv = $&rst_op_mv"
let tmp = @cloadp[capacitance]
echo "cload_f = $&tmp"

ac lin 1 40 40
let gain = v(outp) - v(outn)
let tmp = real(gain)
echo "gain_re = $&tmp"
let tmp = imag(gain)
echo "gain_im = $&tmp"
.endc
.end
