inverter trip point against the well voltages
.param pw=0 nwdrop=0

xdut ga gb outa outb vpw vnw vdd vdd 0 ota
vdd vdd 0 {vdd}
vpw vpw 0 {pw}
vnw vnw 0 {vdd-nwdrop}

.control
foreach p 0 0.1 0.2 0.3 0.4
  foreach n 0 0.1 0.2 0.3 0.4
    alterparam pw=$p
    alterparam nwdrop=$n
    reset
    op
    let skew = 1000*(v(outa) - v(vdd)/2)
    let ipw = -1e9*i(vpw)
    let iota = -1e6*i(vdd)/2
    let share = 100*ipw*1e-3/(2*iota)
    echo "pw $p nwdrop $n skew_mv $&skew ipw_na $&ipw iota_ua $&iota jshare_pct $&share"
  end
end
.endc
.end
