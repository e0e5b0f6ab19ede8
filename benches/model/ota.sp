julvane model: open-loop inverters of the core at their trip points
.include ../../spice/core.spice

vdd vdd 0 {vdd}
vrst rst 0 0
iref vdd iref 100n
xbias iref vbn vmid vcm vdd 0 bias
xcore ga gb outa outb outa outb vcm vbn rst vdd 0 core

* ammeters at the core's pins, so the drive, the dc tie and the load stay outside what is measured
vgatea gatea ga 0
vgateb gateb gb 0
vouta nodea outa 0
voutb nodeb outb 0

* each output tied to its gate at dc only, so both inverters sit at their trip points with the dda on the wells
ltiea nodea gatea 1e12
ltieb nodeb gateb 1e12

* differential gate drive through a capacitor that is open at dc
vdrivea drivea 0 dc 0 ac 0.5
vdriveb driveb 0 dc 0 ac 0.5 180
cdrivea drivea gatea 1
cdriveb driveb gateb 1

cloada nodea 0 2p
cloadb nodeb 0 2p

* output short or drive, through a switch resistor that is altered between runs
vforcea forcea 0 dc 0 ac 0
vforceb forceb 0 dc 0 ac 0
cforcea forcea shorta 1
cforceb forceb shortb 1
rswitcha shorta nodea 1e18
rswitchb shortb nodeb 1e18

.control
set num_threads=1
op
let tmp = v(ga)
echo "gate_a_v = $&tmp"
let tmp = v(gb)
echo "gate_b_v = $&tmp"
let tmp = v(outa)
echo "out_a_v = $&tmp"
let tmp = v(outb)
echo "out_b_v = $&tmp"
let tmp = v(vmid)
echo "vmid_v = $&tmp"
let tmp = v(vcm)
echo "vcm_v = $&tmp"

* outputs open with their loads: open-loop gain
ac lin 1 40 40
let tmp = real(v(gatea))
echo "open_gate_re = $&tmp"
let tmp = imag(v(gatea))
echo "open_gate_im = $&tmp"
let tmp = real(v(nodea))
echo "open_out_re = $&tmp"
let tmp = imag(v(nodea))
echo "open_out_im = $&tmp"

* The wells still follow a differential output a little at 40 Hz, through the common-mode loop and the
* layout's asymmetry, and their current swamps the capacitive part of the output pin's current (it reads
* as a negative capacitance at ss_cold). The capacitances are therefore taken at 1 kHz, where they are
* within a few percent of their values at 10 kHz.

* outputs shorted to ac ground: transconductance and the whole gate capacitance, of which Cp is
* what is left once the next run has given Cgd
alter rswitcha = 1e-3
alter rswitchb = 1e-3
ac lin 1 1k 1k
let tmp = real(frequency)
echo "capacitance_frequency_hz = $&tmp"
let tmp = real(v(ga))
echo "short_gate_re = $&tmp"
let tmp = imag(v(ga))
echo "short_gate_im = $&tmp"
let tmp = real(i(vgatea))
echo "short_gate_i_re = $&tmp"
let tmp = imag(i(vgatea))
echo "short_gate_i_im = $&tmp"
let tmp = real(i(vouta))
echo "short_out_i_re = $&tmp"
let tmp = imag(i(vouta))
echo "short_out_i_im = $&tmp"

* outputs driven, gates at ac ground: gate-drain capacitance and the output node
alter @vdrivea[acmag] = 0
alter @vdriveb[acmag] = 0
alter @vforcea[acmag] = 0.5
alter @vforceb[acmag] = 0.5
alter @vforceb[acphase] = 180
ac lin 1 1k 1k
let tmp = real(v(outa))
echo "drive_out_re = $&tmp"
let tmp = imag(v(outa))
echo "drive_out_im = $&tmp"
let tmp = real(i(vgatea))
echo "drive_gate_i_re = $&tmp"
let tmp = imag(i(vgatea))
echo "drive_gate_i_im = $&tmp"
let tmp = real(i(vouta))
echo "drive_out_i_re = $&tmp"
let tmp = imag(i(vouta))
echo "drive_out_i_im = $&tmp"

* noise of both inverters referred to gate a, taken across the outputs, so the dda's common-mode
* noise drops out and the record is the differential density, sqrt(2) times one inverter's
alter @vforcea[acmag] = 0
alter @vforceb[acmag] = 0
alter rswitcha = 1e18
alter rswitchb = 1e18
alter @vdrivea[acmag] = 1
noise v(nodea, nodeb) vdrivea dec 20 1 100k
setplot previous
set wr_singlescale
set wr_vecnames
wrdata ota_noise.txt inoise_spectrum
.endc
.end
