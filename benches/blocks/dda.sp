julvane dda: output common mode held through the wells at a forced differential output
.param vdiff=0

* rst at vdd closes the reset switches, so each inverter sits at its trip point
xota ga gb outa outb vpw vnw rst vdd 0 ota
xdda outa outb vcm vbn vpw vnw vdda 0 dda
xbias iref vbn vmid vcm vdd 0 bias
vdd vdd 0 {vdd}
vrst rst 0 {vdd}
vsense vdd vdda 0
iref vdd iref 100n

* floating source across the outputs, the common mode is left to the loop
vdiff outa outb {vdiff}

.control
* single-threaded, so a rerun repeats exactly
set num_threads=1
* default gmin; every figure is a dc operating point of the closed loop
let ut = 8.617333e-5*($temp + 273.15)

foreach mv 0 134 200
  let step = $mv/1000
  alterparam vdiff = $&step
  reset
  op
  let vocm = (v(outa) + v(outb))/2
  let vocm_error = 1000*abs(vocm - v(vdd)/2)
  let sense_error = 1000*abs(vocm - v(vcm))
  let rst = v(rst)
  echo "vocm_error_$mv{}_mv = $&vocm_error"
  echo "sense_error_$mv{}_mv = $&sense_error"
  echo "rst_$mv{}_v = $&rst"

  if $mv = 0
    let vpw = v(vpw)
    let vnw = v(vnw)
    let idda = 1e6*i(vsense)
    echo "vpw_v = $&vpw"
    echo "vnw_v = $&vnw"
    echo "idda_ua = $&idda"

    * drain-source voltage of every device in the dda, in UT
    let vds = vector(16)
    let vds[0] = v(xdda.stage1) - v(xdda.taila)
    let vds[1] = v(xdda.mirror) - v(xdda.taila)
    let vds[2] = v(xdda.stage1) - v(xdda.tailb)
    let vds[3] = v(xdda.mirror) - v(xdda.tailb)
    let vds[4] = v(xdda.taila)
    let vds[5] = v(xdda.tailb)
    let vds[6] = v(vdd) - v(xdda.stage1)
    let vds[7] = v(vdd) - v(xdda.mirror)
    let vds[8] = v(xdda.mirror)
    let vds[9] = v(xdda.stage1)
    let vds[10] = v(xdda.pbias)
    let vds[11] = v(vdd) - v(xdda.pbias)
    let vds[12] = v(vdd) - v(xdda.pairwell)
    let vds[13] = v(xdda.pairwell)
    let vds[14] = v(vnw)
    let vds[15] = v(vdd) - v(vnw)
    let vds = vds/ut
    set devices = ( msensea msensearef msenseb msensebref mtaila mtailb mloadx mloady mmiry mmirx mbias mpbias mwellsrc mwell mdrv mpull )
    let k = 0
    foreach device $devices
      let each = vds[k]
      echo "vds_$device{}_ut = $&each"
      let k = k + 1
    end
    let vds_min_ut = vecmin(vds)
    echo "vds_min_ut = $&vds_min_ut"
  end
end
.endc
.end
