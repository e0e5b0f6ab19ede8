inverter trip point against the well voltages
.param pw=0 nwdrop=0

* rst at vdd closes the reset switches, so each inverter sits at its trip point
xdut ga gb outa outb vpw vnw vdd vdd 0 ota
vdd vdd 0 {vdd}
vpw vpw 0 {pw}
vnw vnw 0 {vdd-nwdrop}

.control
* single-threaded, so a rerun repeats exactly
set num_threads=1
* p-well at pw = i/10 V above vss, n-well nwdrop = j/10 V below vdd
foreach i 0 1 2 3 4
  foreach j 0 1 2 3 4
    let well = $i/10
    alterparam pw = $&well
    let well = $j/10
    alterparam nwdrop = $&well
    reset
    op
    let skew = 1000*(v(outa) - v(vdd)/2)
    echo "skew_pw$i{}_nw$j{}_mv = $&skew"
    if $j = 2
      let junction = -1e9*i(vpw)
      let ota = -1e6*i(vdd)
      echo "junction_pw$i{}_na = $&junction"
      echo "iota_pw$i{}_ua = $&ota"
    end
  end
end
.endc
.end
