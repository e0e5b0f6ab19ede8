julvane model: reach of the wells, as the trip point of the core's inverters with the dda driven to each end
.include ../../spice/core.spice
.param offset=0.1

vdd vdd 0 {vdd}
vrst rst 0 0
iref vdd iref 100n
xbias iref vbn vmid vcm vdd 0 bias

* each gate on its output, so the outputs sit at the trip point that the wells give; the dda's
* sense pins are held away from vcm, which drives the wells to one end of their range
xcore ga gb outa outb sense sense vcm vbn rst vdd 0 core
vtiea ga outa 0
vtieb gb outb 0
bsense sense 0 v=v(vcm) + {offset}

* the inverters' own trip point at the same supply, wells on their rails
xown owna ownb owna ownb 0 vdd 0 vdd 0 ota

.control
set num_threads=1
op
let tmp = (v(owna) + v(ownb))/2
echo "own_trip_v = $&tmp"

* twice the offset at each end shows that the dda is at the end of its range
alterparam offset = 0.1
reset
op
let tmp = (v(outa) + v(outb))/2
echo "trip_up_v = $&tmp"
alterparam offset = 0.2
reset
op
let tmp = (v(outa) + v(outb))/2
echo "trip_up_twice_v = $&tmp"
alterparam offset = -0.1
reset
op
let tmp = (v(outa) + v(outb))/2
echo "trip_down_v = $&tmp"
alterparam offset = -0.2
reset
op
let tmp = (v(outa) + v(outb))/2
echo "trip_down_twice_v = $&tmp"
.endc
.end
