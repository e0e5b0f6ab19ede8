if {$argc > 0} {
    set folder [lindex $argv 0]
} else {
    set folder [file dirname [info script]]
}

set areas [join {
    {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"}
    {as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
    {nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
} \n]

set lines {}
set label 0
set count 0

proc pin {x y net {left 0}} {
    global lines label
    incr label
    set flip [expr {$left ? 0 : 1}]
    lappend lines "C {lab_pin.sym} $x $y 0 $flip {name=l$label lab=$net}"
}

proc text {string x y {size 0.15}} {
    global lines
    lappend lines "T {$string} $x $y 0 0 $size $size {}"
}

proc title {string x y} {
    text $string [expr {$x - 40}] [expr {$y - 160}] 0.3
}

# kind is nfet or pfet, flavour lvt or std
proc device {kind name x y width length drain gate source body why {fingers 1} {flavour lvt}} {
    global lines areas
    set model [expr {$flavour eq "lvt" ? "${kind}_01v8_lvt" : "${kind}_01v8"}]
    lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$length W=$width nf=$fingers mult=1\n$areas model=$model spiceprefix=X}"
    if {$kind eq "nfet"} {
        set top $drain
        set bottom $source
    } else {
        set top $source
        set bottom $drain
    }
    pin [expr {$x + 20}] [expr {$y - 30}] $top
    pin [expr {$x - 20}] $y $gate 1
    pin [expr {$x + 20}] [expr {$y + 30}] $bottom
    pin [expr {$x + 20}] $y $body
    if {$why ne ""} {
        text $why [expr {$x + 60}] [expr {$y - 40}]
    }
}

proc capacitor {name x y width length top bottom why} {
    global lines
    lappend lines "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$width L=$length MF=1 spiceprefix=X}"
    pin $x [expr {$y - 30}] $top
    pin $x [expr {$y + 30}] $bottom
    if {$why ne ""} {
        text $why [expr {$x + 60}] [expr {$y - 40}]
    }
}

proc resistor {name x y length plus minus body why} {
    global lines
    lappend lines "C {sky130_fd_pr/res_xhigh_po_0p35.sym} $x $y 0 0 {name=$name L=$length model=res_xhigh_po_0p35 spiceprefix=X mult=1}"
    pin $x [expr {$y - 30}] $plus
    pin $x [expr {$y + 30}] $minus
    pin [expr {$x - 20}] $y $body 1
    text $why [expr {$x + 60}] [expr {$y - 40}]
}

# series stack of vbn units from top to vss, one row
proc stack {prefix x y units top why} {
    for {set i 1} {$i <= $units} {incr i} {
        set drain [expr {$i == 1 ? $top : "${prefix}_$i"}]
        set source [expr {$i == $units ? "vss" : "${prefix}_[expr {$i + 1}]"}]
        set note [expr {$i == 1 ? $why : ""}]
        device nfet M[string toupper $prefix]$i [expr {$x + ($i - 1) * 260}] $y 4 4 \
            $drain vbn $source vss $note
    }
}

# static gates, lvt, minimum width nmos and twice as wide pmos
proc inverter {name x y in out {supply vdd} {why ""}} {
    device pfet MP$name $x $y 1 1 $out $in $supply $supply $why
    device nfet MN$name $x [expr {$y + 140}] 0.42 1 $out $in vss vss ""
}

proc nand2 {name x y a b out} {
    device pfet MP${name}A $x $y 1 1 $out $a vdd vdd ""
    device pfet MP${name}B [expr {$x + 260}] $y 1 1 $out $b vdd vdd ""
    device nfet MN${name}A $x [expr {$y + 140}] 0.42 1 $out $a ${name}_mid vss ""
    device nfet MN${name}B $x [expr {$y + 280}] 0.42 1 ${name}_mid $b vss vss ""
}

proc nand3 {name x y a b c out} {
    device pfet MP${name}A $x $y 1 1 $out $a vdd vdd ""
    device pfet MP${name}B [expr {$x + 260}] $y 1 1 $out $b vdd vdd ""
    device pfet MP${name}C [expr {$x + 520}] $y 1 1 $out $c vdd vdd ""
    device nfet MN${name}A $x [expr {$y + 140}] 0.42 1 $out $a ${name}_ab vss ""
    device nfet MN${name}B $x [expr {$y + 280}] 0.42 1 ${name}_ab $b ${name}_bc vss ""
    device nfet MN${name}C $x [expr {$y + 420}] 0.42 1 ${name}_bc $c vss vss ""
}

proc nor2 {name x y a b out {pwidth 2} {nwidth 0.42} {length 1} {why ""}} {
    device pfet MP${name}A $x $y $pwidth $length ${name}_mid $a vdd vdd $why
    device pfet MP${name}B $x [expr {$y + 140}] $pwidth $length $out $b ${name}_mid vdd ""
    device nfet MN${name}A $x [expr {$y + 280}] $nwidth $length $out $a vss vss ""
    device nfet MN${name}B [expr {$x + 260}] [expr {$y + 280}] $nwidth $length $out $b vss vss ""
}

# second stage of a detector: a pmos of the mirror's size with its gate on the mirror output, against a sink
# that carries the mirror diode's current at balance, so it trips where the output meets the diode voltage and
# both mirror devices see the same drain voltage at every corner
proc sense {name x y in out width units why} {
    device pfet MP$name $x $y $width 2 $out $in vdd vdd $why [expr {$width > 8 ? 2 : 1}]
    stack [string tolower $name] [expr {$x + 400}] $y $units $out ""
}

# out rises while plus is above minus; nmos pair on a vbn tail, pmos mirror, a logic inverter as second stage
# the pair is wide with its body on vbn, which lifts the sources above 0.1 V at ss_cold
proc comparator {name x y plus minus out why} {
    device nfet M${name}P $x $y 40 1 ${name}_x $plus ${name}_tail vbn $why 4
    device nfet M${name}M [expr {$x + 400}] $y 40 1 ${name}_y $minus ${name}_tail vbn "" 4
    stack [string tolower $name]t [expr {$x + 800}] $y 4 ${name}_tail ""
    device pfet M${name}D $x [expr {$y + 200}] 4 2 ${name}_y ${name}_y vdd vdd ""
    device pfet M${name}O [expr {$x + 400}] [expr {$y + 200}] 4 2 ${name}_x ${name}_y vdd vdd ""
    inverter ${name}S $x [expr {$y + 400}] ${name}_x $out
}

lappend lines \
    "v {xschem version=3.4.5 file_version=1.2\n* generated by xschem/reset_sch.tcl, edit the script rather than this file}" \
    "G {}" "K {}" "V {}" "S {}" "E {}"
set index 0
foreach port {vbn outa outb vmid rst vdd vss} {
    lappend lines "C {iopin.sym} -400 [expr {-200 + 20 * $index}] 0 0 {name=p[incr index] lab=$port}"
}
text "units are nfet_01v8_lvt W=4 L=4 with the gate on vbn, about 13 nA each, stacked to divide" -40 -460 0.2

# timer
set x 0
set y 0
title "timer" $x $y
capacitor CR $x $y 52 52 ramp vdd \
    "about 5.4 pF, bottom plate on vdd so that ramp follows the supply up, 16 units empty it to the trip in about 2 ms"
stack timer [expr {$x + 400}] $y 16 ramp "16 in series, about 0.8 nA"
comparator TRIP [expr {$x + 6000}] $y vmid ramp done \
    "done rises once ramp falls below vmid, a trip at vdd/2 at every corner, where an inverter tripped 0.7 to 2.4 ms apart"
device nfet MSNAP [expr {$x + 400}] [expr {$y + 200}] 0.42 4 ramp done snap vss \
    "snaps ramp to vss once done rises, so the release is one clean edge"
device nfet MSNAPF [expr {$x + 400}] [expr {$y + 340}] 0.42 1 snap fire_n vss vss \
    "opens the snap while the fill runs"
device pfet MFILLA [expr {$x + 800}] [expr {$y + 200}] 2 0.5 fillmid fire_n vdd vdd \
    "fills CR within microseconds at ss_cold"
device pfet MFILLB [expr {$x + 800}] [expr {$y + 340}] 2 0.5 ramp fire_n fillmid vdd \
    "as MFILLA, its source sits at vss when idle, so no leakage reaches ramp during a hold"
device nfet MFILLD [expr {$x + 1200}] [expr {$y + 340}] 0.42 1 fillmid fire_n vss vss \
    "holds the fill midpoint at vss when idle"
inverter HOLD [expr {$x + 1600}] [expr {$y + 200}] done hold
inverter RELEASE [expr {$x + 2000}] [expr {$y + 200}] hold release vdd "done sharpened by two stages, for the pump phases"

# oscillator
set x 0
set y 1000
title "pump clock" $x $y
text "ring of five, each falling edge starved by one unit into 0.4 pF, about 15 kHz at every corner, runs only while hold is high" \
    [expr {$x - 40}] [expr {$y - 120}]
set nodes {ring1 ring2 ring3 ring4 ring5}
for {set i 0} {$i < 5} {incr i} {
    set out [lindex $nodes $i]
    set in [lindex $nodes [expr {($i + 4) % 5}]]
    set left [expr {$x + $i * 600}]
    device pfet MPRING[expr {$i + 1}] $left $y 1 1 $out $in vdd vdd ""
    if {$i == 0} {
        device pfet MPRINGE [expr {$left + 260}] $y 1 1 $out hold vdd vdd "enable"
    }
    device nfet MNRING[expr {$i + 1}] $left [expr {$y + 140}] 0.42 1 $out $in ring${i}_a vss ""
    if {$i == 0} {
        device nfet MNRINGE $left [expr {$y + 280}] 0.42 1 ring0_a hold ring0_b vss ""
        device nfet MURING[expr {$i + 1}] $left [expr {$y + 420}] 4 4 ring0_b vbn vss vss "one unit"
    } else {
        device nfet MURING[expr {$i + 1}] $left [expr {$y + 280}] 4 4 ring${i}_a vbn vss vss "one unit"
    }
    capacitor CRING[expr {$i + 1}] [expr {$left + 300}] [expr {$y + 200}] 14 14 $out vss ""
}
inverter CLK1 $x [expr {$y + 700}] ring5 clock1_n
text "both phases are nor gates with release, because the ring runs on after hold falls and a last rising phase lifted a pump node, which put rst back above vdd/2 after the release. done itself rises too slowly to stop that phase at ff_hot" \
    [expr {$x + 360}] [expr {$y + 620}]
nor2 PHI1 [expr {$x + 400}] [expr {$y + 700}] release clock1_n phi1 8 2 0.5 \
    "two pmos of W=8 in series drive 0.2 pF within a microsecond at ss_cold, and release holds the phase at vss"
nor2 PHI2 [expr {$x + 1000}] [expr {$y + 700}] release phi1 phi2 8 2 0.5 "as PHI1"

# bootstrap
set x 0
set y 2200
title "bootstrap" $x $y
text "cross-coupled doubler, rst reaches about 2 vdd, every pmos has its n-well on rst, the highest node" \
    [expr {$x - 40}] [expr {$y - 120}]
capacitor CP1 $x $y 10 10 pump1 phi1 "about 0.2 pF, ten times the load on pump1"
capacitor CP2 [expr {$x + 400}] $y 10 10 pump2 phi2 "as CP1"
device nfet MNX1 [expr {$x + 800}] $y 1 1 vdd pump2 pump1 vss "recharges pump1 to vdd"
device nfet MNX2 [expr {$x + 1200}] $y 1 1 vdd pump1 pump2 vss "as MNX1"
device pfet MPX1 [expr {$x + 800}] [expr {$y + 200}] 1 1 rst pump2 pump1 rst "passes pump1 at 2 vdd to rst"
device pfet MPX2 [expr {$x + 1200}] [expr {$y + 200}] 1 1 rst pump1 pump2 rst "as MPX1"
device nfet MNOFF1 [expr {$x + 1600}] $y 0.42 1 pump1 release rst vss \
    "ties pump1 to rst after a hold, so the pump empties with rst and has no charge left to pass to rst"
device nfet MNOFF2 [expr {$x + 1600}] [expr {$y + 200}] 0.42 1 pump2 release rst vss "as MNOFF1"
device nfet MNRST [expr {$x + 2000}] $y 0.42 1 rst release vss vss \
    "holds rst and both pump nodes at vss between holds"

# window reference pairs
set x 0
set y 3200
title "common mode window" $x $y
text "each pair has its tail on one side only, so at balance half the tail, about 3.3 nA, runs through its resistor; the offset n I R + n UT ln 1.6 is about 22 mV, the resistor falling and UT rising with temperature" \
    [expr {$x - 40}] [expr {$y - 120}]
text "outa and outb each have their own pair and the pair currents are summed, so the balance sits at the mean at any differential swing" \
    [expr {$x - 40}] [expr {$y - 90}]
set row 0
foreach {pair free tailed freedrain taileddrain} {
    HA outa vmid highx highy
    HB outb vmid highx highy
    LA vmid outa lowx lowy
    LB vmid outb lowx lowy
} {
    set top [expr {$y + $row * 300}]
    set note [expr {$row == 0 ? "40 um2 on vbn body lifts the sources above 0.1 V at ss_cold" : ""}]
    device nfet MW${pair}F $x $top 40 1 $freedrain $free w${pair}_free vbn $note 4
    device nfet MW${pair}T [expr {$x + 400}] $top 64 1 $taileddrain $tailed w${pair}_tail vbn \
        [expr {$row == 0 ? "1.6 times the free side, n UT ln 1.6 of the offset, which grows with temperature" : ""}] 4
    resistor RW$pair [expr {$x + 800}] $top 200 w${pair}_free w${pair}_tail vss \
        [expr {$row == 0 ? "n I R, the rest of the offset, which falls with temperature as the poly does" : "as RWHA"}]
    stack w$pair [expr {$x + 1200}] $top 2 w${pair}_tail [expr {$row == 0 ? "2 in series, about 6.6 nA" : ""}]
    incr row
}
set top [expr {$y + $row * 300}]
device pfet MWHD $x $top 16 2 highy highy vdd vdd "mirror, 32 um2 for matching" 2
device pfet MWHO [expr {$x + 400}] $top 16 2 highx highy vdd vdd "" 2
device pfet MWLD [expr {$x + 800}] $top 16 2 lowy lowy vdd vdd "" 2
device pfet MWLO [expr {$x + 1200}] $top 16 2 lowx lowy vdd vdd "" 2
set top [expr {$top + 300}]
sense WHS $x $top highx cmhigh 16 2 \
    "as MWHD, on 2 units in series, the current of the diode at balance; a logic inverter here tripped at a fixed voltage and left the mirror 1.2 apart at ff_hot"
set top [expr {$top + 300}]
sense WLS $x $top lowx cmlow 16 2 ""

# differential overload
set x 0
set y 5400
title "differential overload" $x $y
text "each pair balances where its weak side is n UT ln 10 above the strong side, about 75 mV at tt, so the summed pairs fire at about 150 mV of differential output" \
    [expr {$x - 40}] [expr {$y - 120}]
set row 0
foreach {pair weak strong weakdrain strongdrain} {
    PA outa vmid posx posy
    PB vmid outb posx posy
    NA outb vmid negx negy
    NB vmid outa negx negy
} {
    set top [expr {$y + $row * 300}]
    device nfet MD${pair}W $x $top 4 1 $weakdrain $weak d${pair}_tail vbn \
        [expr {$row == 0 ? "one tenth of the strong side" : ""}]
    device nfet MD${pair}S [expr {$x + 400}] $top 40 1 $strongdrain $strong d${pair}_tail vbn "" 4
    stack d$pair [expr {$x + 800}] $top 8 d${pair}_tail [expr {$row == 0 ? "8 in series, about 1.7 nA" : ""}]
    incr row
}
set top [expr {$y + $row * 300}]
device pfet MDPD $x $top 4 2 posy posy vdd vdd "mirror"
device pfet MDPO [expr {$x + 400}] $top 4 2 posx posy vdd vdd ""
device pfet MDND [expr {$x + 800}] $top 4 2 negy negy vdd vdd ""
device pfet MDNO [expr {$x + 1200}] $top 4 2 negx negy vdd vdd ""
set top [expr {$top + 300}]
sense DPS $x $top posx diffpos 4 8 "second stage, as WHS, on 8 units in series as the tails"
set top [expr {$top + 300}]
sense DNS $x $top negx diffneg 4 8 ""

# rail detectors
set x 0
set y 7800
title "rails" $x $y
text "five equal diodes, each body on its own source in a p-well of its own, tap1 at vdd/5 and tap4 at 4 vdd/5" \
    [expr {$x - 40}] [expr {$y - 120}]
set taps {vdd tap4 tap3 tap2 tap1 vss}
for {set i 0} {$i < 5} {incr i} {
    set drain [lindex $taps $i]
    set source [lindex $taps [expr {$i + 1}]]
    device nfet MTAP[expr {$i + 1}] [expr {$x + $i * 400}] $y 4 1 $drain $drain $source $source \
        [expr {$i == 0 ? "gate loads only, tens of pA at ss_cold" : ""}]
}
set top [expr {$y + 300}]
device nfet MRHA $x $top 4 1 railhx outa railh_tail vss "an output above tap4 takes the tail"
device nfet MRHB [expr {$x + 400}] $top 4 1 railhx outb railh_tail vss ""
device nfet MRHR [expr {$x + 800}] $top 4 1 railhy tap4 railh_tail vss ""
stack rht [expr {$x + 1200}] $top 8 railh_tail "8 in series"
set top [expr {$top + 200}]
device pfet MRHD $x $top 4 2 railhy railhy vdd vdd "mirror"
device pfet MRHO [expr {$x + 400}] $top 4 2 railhx railhy vdd vdd ""
inverter RHS [expr {$x + 800}] $top railhx railhigh vdd "second stage, as WHS"
set top [expr {$top + 300}]
stack rlb [expr {$x + 1200}] $top 8 pbias "8 in series, biases the pmos tails"
device pfet MRLB $x $top 4 1 pbias pbias vdd vdd "diode"
set top [expr {$top + 200}]
device pfet MRLT $x $top 4 1 raill_tail pbias vdd vdd "tail, as MRLB"
device pfet MRLIA [expr {$x + 400}] $top 8 1 raillx outa raill_tail vdd "an output below tap1 takes the tail"
device pfet MRLIB [expr {$x + 800}] $top 8 1 raillx outb raill_tail vdd ""
device pfet MRLIR [expr {$x + 1200}] $top 8 1 railly tap1 raill_tail vdd ""
set top [expr {$top + 200}]
device nfet MRLD $x $top 2 2 railly railly vss vss "mirror"
device nfet MRLO [expr {$x + 400}] $top 2 2 raillx railly vss vss ""
device nfet MRLS [expr {$x + 800}] $top 2 1 raillow_n raillx vss vss "second stage"
device pfet MRLL [expr {$x + 1200}] $top 4 1 raillow_n pbias vdd vdd ""

# trigger logic
set x 3000
set y 3200
title "trigger and lockout" $x $y
text "every hold empties armed, which locks the common-mode trigger out, and only a common mode inside the window with no hold fills it again" \
    [expr {$x - 40}] [expr {$y - 120}]
text "armed is a capacitor, not a latch, so the block has one DC solution, and with the common mode outside its DC state is locked out" \
    [expr {$x - 40}] [expr {$y - 90}]
nor2 CMIN $x $y cmhigh cmlow inside
inverter CMOUT [expr {$x + 600}] $y inside outside
nand2 REARM $x [expr {$y + 500}] inside done rearm_n
capacitor CARM $x [expr {$y + 900}] 52 52 armed vss \
    "about 5.4 pF as CF, so the arm outlasts the filter at every corner"
device pfet MARMA [expr {$x + 400}] [expr {$y + 900}] 0.42 1 armmid rearm_n vdd vdd \
    "fills armed within tens of microseconds while the common mode is inside"
device pfet MARMB [expr {$x + 800}] [expr {$y + 900}] 0.42 1 armed rearm_n armmid vdd \
    "as MARMA, its source sits at vss when idle, so no leakage charges armed once locked out"
device nfet MARMD [expr {$x + 1200}] [expr {$y + 900}] 0.42 1 armmid rearm_n vss vss \
    "holds the fill midpoint at vss when idle"
stack arm [expr {$x + 400}] [expr {$y + 1100}] 64 armed \
    "64 in series, a quarter of the filter current, so count trips before armed reaches a gate's trip point, which sits near 0.4 V at fs"
device nfet MARMH $x [expr {$y + 1300}] 0.42 1 armed hold vss vss \
    "empties armed during every hold"
nand2 CMTRIG $x [expr {$y + 1700}] outside armed common_n
nor2 DIFF $x [expr {$y + 2100}] diffpos diffneg diff_n
inverter RAILL [expr {$x + 600}] [expr {$y + 2100}] raillow_n raillow
nor2 RAIL $x [expr {$y + 2500}] railhigh raillow rail_n
nand3 TRIG $x [expr {$y + 2900}] common_n diff_n rail_n trigger

# filter
set x 3000
set y 9800
title "filter" $x $y
capacitor CF $x $y 52 52 count vss "about 5.4 pF, emptied by 16 units in about 2 ms"
device nfet MFON [expr {$x + 400}] $y 0.42 1 count trigger filter vss "switch"
stack filter [expr {$x + 800}] $y 16 filter "16 in series, as the timer"
device pfet MFRES [expr {$x + 400}] [expr {$y + 200}] 0.42 8 count trigger vdd vdd \
    "refills count when the trigger goes away, slow so that the fill always wins"
device pfet MFHOLD [expr {$x + 800}] [expr {$y + 200}] 0.42 8 count done vdd vdd \
    "refills count during a hold, which ends the fire some 10 to 500 us after it began"
comparator FIRE [expr {$x + 3000}] [expr {$y + 800}] vmid count fire "fire rises once count falls below vmid, as the timer"
inverter FIREN [expr {$x + 400}] [expr {$y + 400}] fire fire_n
device nfet MFSNAP [expr {$x + 800}] [expr {$y + 400}] 0.42 1 count fire fsnap vss \
    "snaps count to vss once it trips"
device nfet MFSNAPD [expr {$x + 800}] [expr {$y + 540}] 0.42 1 fsnap done vss vss \
    "only until the hold begins"

set channel [open [file join $folder reset.sch] w]
fconfigure $channel -translation lf -encoding utf-8
puts $channel [join $lines \n]
close $channel
