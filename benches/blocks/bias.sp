bias cell from a supply ramp

xdut iref vbn vmid vcm vcell 0 bias
vdd vdd 0 pwl(0 0 100u {vdd})
vsense vdd vcell 0
iref vdd iref 100n

* routing and the next stage's gates load vmid, and routing loads vcm. The reset block's and the dda's
* gates load them through their channels, which the channel's startup bench covers.
cload vmid 0 100f
cloadc vcm 0 100f

.control
set num_threads=1
tran 1u 5.1m

* 1 ms after the ramp and at the end
meas tran vmid_early find v(vmid) at=1.1m
meas tran vdd_early find v(vdd) at=1.1m
meas tran vmid_end find v(vmid) at=5.1m
meas tran vcm_early find v(vcm) at=1.1m
meas tran vcm_end find v(vcm) at=5.1m
meas tran vdd_end find v(vdd) at=5.1m
meas tran vbn_end find v(vbn) at=5.1m
meas tran idiv avg i(vsense) from=4.1m to=5.1m

let vmid_error_mv = 1000*abs(vmid_early - vdd_early/2)
let vmid_error_end_mv = 1000*abs(vmid_end - vdd_end/2)
let vcm_error_mv = 1000*abs(vcm_early - vdd_early/2)
let vcm_error_end_mv = 1000*abs(vcm_end - vdd_end/2)
let idiv_na = 1e9*idiv
let vbn_v = vbn_end
echo "vmid_error_mv = $&vmid_error_mv"
echo "vmid_error_end_mv = $&vmid_error_end_mv"
echo "vcm_error_mv = $&vcm_error_mv"
echo "vcm_error_end_mv = $&vcm_error_end_mv"
echo "idiv_na = $&idiv_na"
echo "vbn_v = $&vbn_v"
.endc
.end
