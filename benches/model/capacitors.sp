julvane model: frontend capacitors and electrode at the corner
.include ../../spice/core.spice
.include ../fixture.spice
.include frontend_capacitors.spice

* each part between a driven plate and an ammeter to ground
vcin cintop 0 dc 0 ac 1
vcinsense cinbottom 0 0
xcin cintop cinbottom input_capacitor
vcf cftop 0 dc 0 ac 1
vcfsense cfbottom 0 0
xcf cftop cfbottom feedback_capacitor
velectrode electrodetop 0 dc 0 ac 1
velectrodesense electrodebottom 0 0
xelectrode electrodetop electrodebottom electrode

.control
set num_threads=1
ac lin 1 40 40
let tmp = real(frequency)
echo "frequency_hz = $&tmp"
let tmp = real(i(vcinsense))
echo "cin_i_re = $&tmp"
let tmp = imag(i(vcinsense))
echo "cin_i_im = $&tmp"
let tmp = real(i(vcfsense))
echo "cf_i_re = $&tmp"
let tmp = imag(i(vcfsense))
echo "cf_i_im = $&tmp"
let tmp = real(i(velectrodesense))
echo "electrode_i_re = $&tmp"
let tmp = imag(i(velectrodesense))
echo "electrode_i_im = $&tmp"
.endc
.end
