common-mode loop of the ota wells closed through the dda

* loop under test
xota ga gb outa outb vpw vnw vdd vdd 0 ota
xdda ina inb vmid vbn vpw vnw vdda 0 dda
cwp vpw 0 2p
cwn vnw 0 2p
coa outa 0 2p
cob outb 0 2p

* in-phase injection at the dda inputs, zero at dc
vina ina outa dc 0 ac 1
vinb inb outb dc 0 ac 1

* supply ramp, reference and bias
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vsense vdd vdda 0
vmid vmid 0 dc {vdd/2} pwl(0 0 100u {vdd/2})
iref vdd vbn dc 100n pwl(0 0 100u 100n)
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
option method=gear reltol=1e-4

* power-up and settling
tran 2u 5.1m 0 10u
meas tran outa_end find v(outa) at=5.1m
meas tran outb_end find v(outb) at=5.1m
meas tran vpw_end find v(vpw) at=5.1m
meas tran vnw_end find v(vnw) at=5.1m
meas tran supply_end avg i(vsense) from=4.6m to=5.1m
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let vocm_error_mv = 1000*abs((outa_end + outb_end)/2 - vdd_end/2)
let vpw_v = vpw_end
let vnw_v = vnw_end
let idda_ua = 1e6*supply_end
echo "vocm_error_mv = $&vocm_error_mv"
echo "vpw_v = $&vpw_v"
echo "vnw_v = $&vnw_v"
echo "idda_ua = $&idda_ua"

* ac runs at a fresh dc point, op_shift_mv tells how far it sits from the settled transient
op
let op_shift_mv = 1000*abs(v(vpw) - tran1.vpw_end)
echo "op_shift_mv = $&op_shift_mv"

* dda gain from its input common mode to the mean of the wells
ac dec 20 0.01 10meg
let gain = 0.5*(v(vpw) + v(vnw)) / (0.5*(v(ina) + v(inb)))
let gain_mag = abs(gain)
let gain_db = db(gain_mag[0])
meas ac unity when gain_mag=1 fall=1
let ugf_hz = unity
echo "gain_db = $&gain_db"
echo "ugf_hz = $&ugf_hz"
.endc
.end
