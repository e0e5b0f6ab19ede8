julvane model: output swing of the core's inverters, and the inverters' own trip point at both supply ends
.include ../../spice/core.spice

vdd vdd 0 {vdd}
vrst rst 0 0
iref vdd iref 100n
xbias iref vbn vmid vcm vdd 0 bias
xcore ga gb outa outb outa outb vcm vbn rst vdd 0 core

* gates driven in opposite directions from mid-supply to the rails, so the dda keeps the wells where the channel has them
vapart apart 0 0
bga ga 0 v=v(vdd)/2 + v(apart)
bgb gb 0 v=v(vdd)/2 - v(apart)

* a second pair on its own supply, each gate on its output and the wells on their rails
vown own 0 0.55
xown owna ownb owna ownb 0 own 0 own 0 ota

.control
set num_threads=1
op
let tmp = v(own)
echo "own_supply_low_v = $&tmp"
let tmp = (v(owna) + v(ownb))/2
echo "own_trip_low_v = $&tmp"
alter vown dc = 0.65
op
let tmp = v(own)
echo "own_supply_high_v = $&tmp"
let tmp = (v(owna) + v(ownb))/2
echo "own_trip_high_v = $&tmp"
alter vown dc = 0.55

op
let half = v(vdd)/2
dc vapart $&half -$&half -0.005
let tmp = minimum(v(outa))
echo "out_a_min_v = $&tmp"
let tmp = maximum(v(outa))
echo "out_a_max_v = $&tmp"
let tmp = minimum(v(outb))
echo "out_b_min_v = $&tmp"
let tmp = maximum(v(outb))
echo "out_b_max_v = $&tmp"
.endc
.end
