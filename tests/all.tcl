package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools crossings.tcl]
source [file join $root tools plots.tcl]
source [file join $root tools records.tcl]
source [file join $root tools wellcheck.tcl]
set cases [file join $root tests cases]
set post [file join $root tools post.tcl]

proc pi {} { expr {acos(-1)} }

proc poles {gain frequency corners} {
    set value [list $gain 0.0]
    foreach corner $corners {
        set value [measure::cdiv $value [list 1.0 [expr {$frequency/$corner}]]]
    }
    return $value
}

proc sweep {gain corners {sign 1}} {
    set frequencies {}
    set gains {}
    for {set point 0} {$point <= 200} {incr point} {
        set frequency [expr {10**(-2 + $point/20.0)}]
        lappend frequencies $frequency
        lassign [poles $gain $frequency $corners] re im
        lappend gains [list [expr {$sign*$re}] [expr {$sign*$im}]]
    }
    list $frequencies $gains
}

# exact margin of a pole-only loop, by bisection on the magnitude
proc exact_margin {gain corners} {
    set low 1e-3
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[measure::cabs [poles $gain $middle $corners]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase 0.0
    foreach corner $corners {
        set phase [expr {$phase - atan($low/$corner)*180/[pi]}]
    }
    expr {180 + $phase}
}

proc write_tone {path signal} {
    set channel [open $path w]
    puts $channel "time vin vout"
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {$step*25e-6}]
        puts $channel "$time [expr {0.001*sin(2*[pi]*40*$time)}] [apply $signal $time]"
    }
    close $channel
}

# times and values of a signal, a lambda of time as write_tone takes, sampled at step from 0 to last*step
proc sampled {last step signal} {
    set times {}
    set values {}
    for {set index 0} {$index <= $last} {incr index} {
        set time [expr {$index*$step}]
        lappend times $time
        lappend values [apply $signal $time]
    }
    list $times $values
}

proc run_post {args} {
    global post
    exec tclsh $post {*}$args 2>@1
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

# phase margin

test margin-one-pole {single pole: about 90 degrees} -body {
    lassign [sweep 100.0 {10.0}] frequencies gains
    lassign [measure::phase_margin $frequencies $gains] margin unity
    list [expr {abs($margin - [exact_margin 100.0 {10.0}]) < 0.5}] [expr {abs($unity/1000.0 - 1) < 0.02}]
} -result {1 1}

test margin-two-pole {two poles: 51.8 degrees at 786 Hz} -body {
    lassign [sweep 1000.0 {1.0 1000.0}] frequencies gains
    lassign [measure::phase_margin $frequencies $gains] margin unity
    list [expr {abs($margin - [exact_margin 1000.0 {1.0 1000.0}]) < 0.5}] [expr {abs($margin - 51.8) < 0.5}] [expr {abs($unity/786.0 - 1) < 0.02}]
} -result {1 1 1}

test margin-unstable {three poles past -180: the margin stays negative} -body {
    lassign [sweep 1000.0 {1.0 10.0 100.0}] frequencies gains
    lassign [measure::phase_margin $frequencies $gains] margin
    list [expr {$margin < -30}] [expr {abs($margin - [exact_margin 1000.0 {1.0 10.0 100.0}]) < 1.0}]
} -result {1 1}

test margin-swapped-sign {positive feedback is refused, not read as 250 degrees} -body {
    lassign [sweep 1000.0 {1.0 1000.0} -1] frequencies gains
    measure::phase_margin $frequencies $gains
} -returnCodes error -match glob -result {*not negative feedback*}

test margin-no-crossing {a loop that stays above 0 dB fails} -body {
    lassign [sweep 1e12 {1.0}] frequencies gains
    measure::phase_margin $frequencies $gains
} -returnCodes error -match glob -result {*never crosses*}

test margin-below-unity {a loop below 0 dB everywhere fails} -body {
    lassign [sweep 0.5 {1.0}] frequencies gains
    measure::phase_margin $frequencies $gains
} -returnCodes error -match glob -result {*never crosses*}

test margin-band-pass {a loop with a zero at DC gives its smaller margin} -body {
    # T = 1000 s/(s + 1)/(1 + s/100)/(1 + s/1000) in Hz: crossing up near 1 mHz, down near 300 Hz
    set frequencies {}
    set gains {}
    for {set point 0} {$point <= 260} {incr point} {
        set frequency [expr {10**(-5 + $point/20.0)}]
        lappend frequencies $frequency
        set value [measure::cdiv [list 0.0 [expr {1000.0*$frequency}]] [list 1.0 $frequency]]
        set value [measure::cdiv $value [list 1.0 [expr {$frequency/100.0}]]]
        set value [measure::cdiv $value [list 1.0 [expr {$frequency/1000.0}]]]
        lappend gains $value
    }
    lassign [measure::phase_margin $frequencies $gains] margin unity
    # upper crossing by bisection
    set low 1.0
    set high 1e5
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        set value [measure::cdiv [list 0.0 [expr {1000.0*$middle}]] [list 1.0 $middle]]
        set value [measure::cdiv $value [list 1.0 [expr {$middle/100.0}]]]
        set value [measure::cdiv $value [list 1.0 [expr {$middle/1000.0}]]]
        if {[measure::cabs $value] > 1} { set low $middle } else { set high $middle }
    }
    set expected [expr {180 + 90 - (atan($low)+atan($low/100.0)+atan($low/1000.0))*180/[pi]}]
    list [expr {abs($margin - $expected) < 0.5}] [expr {abs($unity/$low - 1) < 0.02}] [expr {$margin < 90}]
} -result {1 1 1}

# double injection

test middlebrook-ideal {no current into a gate leaves the voltage ratio} -body {
    lassign [measure::middlebrook {5.0 0.0} {1.0 0.0} {0.0 0.0}] re im
    list [expr {abs($re - 5.0) < 1e-6}] [expr {abs($im) < 1e-6}]
} -result {1 1}

test middlebrook-loaded {finite source and load impedance give back T} -body {
    set loop {3.0 -4.0}
    set ratio 0.5
    lassign $loop lr li
    set tv [list [expr {$lr*(1 + $ratio) + $ratio}] [expr {$li*(1 + $ratio)}]]
    set ti [list [expr {$lr*(1 + 1/$ratio) + 1/$ratio}] [expr {$li*(1 + 1/$ratio)}]]
    set iy {0.25 0.5}
    lassign [measure::middlebrook $tv [measure::cmul $ti $iy] $iy] re im
    list [expr {abs($re - 3.0) < 1e-9}] [expr {abs($im + 4.0) < 1e-9}]
} -result {1 1}

# tone, gain and distortion

test tone-amplitude {1.5 V at 40 Hz beside an offset and a 120 Hz tone} -body {
    lassign [sampled 4000 12.5e-6 {{time} {expr {0.3 + 1.5*sin(2*[pi]*40*$time + 0.4) + 0.2*sin(2*[pi]*120*$time)}}}] times values
    expr {abs([measure::tone $times $values 40 0 2] - 1.5) < 0.002}
} -result 1

test tone-short-record {a window past the record fails} -body {
    measure::tone {0 0.01 0.02} {0 1 0} 40 0 2
} -returnCodes error -match glob -result {*record covers*}

test thd-known {1% second and 0.5% third harmonic give 1.118%} -body {
    lassign [sampled 8000 12.5e-6 {{time} {
        set phase [expr {2*[pi]*40*$time}]
        expr {sin($phase) + 0.01*sin(2*$phase) + 0.005*sin(3*$phase + 1)}
    }}] times values
    expr {abs([measure::thd $times $values 40 0 4] - 1.118) < 0.005}
} -result 1

test thd-on-ramp {harmonics 2 to 5 of 0.1, 0.05, 0.03 and 0.02% on a 9 mV/s ramp read 0.1175%} -body {
    # 25 mV at 40 Hz on -10.9 mV moving at 9 mV/s, the size of the channel's output baseline after a release
    lassign [sampled 10000 10e-6 {{time} {
        set phase [expr {2*[pi]*40*$time}]
        expr {-0.0109 + 0.009*$time + 0.025*(sin($phase) + 0.001*sin(2*$phase + 0.3) + 0.0005*sin(3*$phase + 1) + 0.0003*sin(4*$phase + 2) + 0.0002*sin(5*$phase + 0.7))}
    }}] times values
    expr {abs([measure::thd $times $values 40 0 4]/0.1175 - 1.0) < 0.1}
} -result 1

test harmonics-known {2 V, 20 mV and 5 mV at harmonics 1, 2 and 3 on an offset and a slope} -body {
    lassign [sampled 4000 25e-6 {{time} {
        set phase [expr {2*[pi]*40*$time}]
        expr {0.4 - 3.0*$time + 2.0*cos($phase + 0.2) + 0.02*sin(2*$phase) + 0.005*sin(3*$phase - 1)}
    }}] times values
    lmap amplitude [measure::harmonics $times $values 40 0 4 3] {format %.5f $amplitude}
} -result {2.00000 0.02000 0.00500}

test thd-short-record {a window past the record fails} -body {
    measure::thd {0 0.01 0.02} {0 1 0} 40 0 4
} -returnCodes error -match glob -result {*record covers*}

test thd-few-samples {a record too sparse for the fit fails} -body {
    measure::thd {0 0.025 0.05 0.075 0.1} {0 1 0 -1 0} 40 0 4
} -returnCodes error -match glob -result {*too few*}

test distortion-known {1% and 0.5% beside a 2 V fundamental give 1.118%} -body {
    expr {abs([measure::distortion {2.0 0.02 0.01}] - 1.118) < 0.001}
} -result 1

test distortion-empty {no amplitudes fail} -body {
    measure::distortion {}
} -returnCodes error -result {no fundamental}

test solve-known {a 3 by 3 system with a zero first pivot} -body {
    lmap value [measure::solve {0 2 1  1 1 1  2 1 -1} {7 6 1}] {format %.6f $value}
} -result {1.000000 2.000000 3.000000}

test solve-singular {a singular system fails} -body {
    measure::solve {1 2  2 4} {1 2}
} -returnCodes error -result {singular system}

test solve-garbled {a matrix of the wrong size fails} -body {
    measure::solve {1 2 3} {1 2}
} -returnCodes error -result {matrix is not 2 by 2}

test post-gain {a 10x output reads 20 dB} -setup {
    set path [makeFile {} tone.txt]
    write_tone $path {{time} {expr {0.3 - 0.01*sin(2*acos(-1)*40*$time)}}}
} -body {
    expr {abs([figure [run_post gain $path] gain_db] - 20.0) < 0.01}
} -result 1

test post-thd {harmonic-free output reads near zero, 2% second reads 2} -setup {
    set clean [makeFile {} clean.txt]
    set bent [makeFile {} bent.txt]
    write_tone $clean {{time} {expr {0.3 + 0.01*sin(2*acos(-1)*40*$time)}}}
    write_tone $bent {{time} {expr {0.3 + 0.01*sin(2*acos(-1)*40*$time) + 0.0002*sin(4*acos(-1)*40*$time)}}}
} -body {
    list [expr {[figure [run_post thd $clean] thd_pct] < 0.01}] [expr {abs([figure [run_post thd $bent] thd_pct] - 2.0) < 0.02}]
} -result {1 1}

# gain under mains

test gain-at-known {the gain at the asked frequency, wherever its row is} -body {
    list [measure::gain_at {10 40 100} {9.0 9.5 8.0} 40] [measure::gain_at {40.0} {9.5} 40]
} -result {9.5 9.5}

test gain-at-missing {a table without the frequency fails} -body {
    measure::gain_at {10 100} {9.0 8.0} 40
} -returnCodes error -match glob -result {*no gain at 40*}

test gain-at-zero {a zero gain fails} -body {
    measure::gain_at {40} {0.0} 40
} -returnCodes error -match glob -result {*gain of 0.0*}

test shift-both-orders {a factor of 2 reads 6.02 dB, and 10 against 9 reads 0.915 dB, either way round} -body {
    list [format %.4f [measure::shift_db 20.0 10.0]] [format %.4f [measure::shift_db 10.0 20.0]] \
        [format %.4f [measure::shift_db 10.0 9.0]] [format %.4f [measure::shift_db 9.0 10.0]]
} -result {6.0206 6.0206 0.9151 0.9151}

test shift-negative {a negative gain fails} -body {
    measure::shift_db -10.0 10.0
} -returnCodes error -match glob -result {*gains of*}

# inverted 10x gain at 40 Hz under 50 mV of 50 Hz, which four periods of 40 Hz reject
proc write_mains_tone {name} {
    set path [makeFile {} $name]
    write_tone $path {{time} {expr {0.3 - 0.01*sin(2*acos(-1)*40*$time) + 0.05*sin(2*acos(-1)*50*$time)}}}
    return $path
}

test post-shift-known {a 10x tone under mains reads 20 dB, no shift against 10, 0.915 dB against 9 and 6.02 dB against 20} -setup {
    set tone [write_mains_tone mains_tone.txt]
    set same [makeFile "frequency gain\n40 10.0\n" ac_same.txt]
    set below [makeFile "frequency gain\n40 9.0\n" ac_below.txt]
    set above [makeFile "frequency gain\n10 3.0\n40 20.0\n" ac_above.txt]
} -body {
    set text [run_post shift 40 4 $tone $same]
    list [format %.3f [figure $text tone_gain_db]] [expr {[figure $text gain_shift_db] < 0.001}] \
        [figure [run_post shift 40 4 $tone $below] gain_shift_db] [figure [run_post shift 40 4 $tone $above] gain_shift_db]
} -result {20.000 1 0.9151 6.0206}

test post-shift-no-ac {a missing small-signal table fails} -setup {
    set tone [write_mains_tone mains_tone.txt]
} -body {
    run_post shift 40 4 $tone [file join [temporaryDirectory] absent_ac.txt]
} -returnCodes error -match glob -result {*no table at*}

test post-shift-no-tone {a missing tone record fails} -setup {
    set same [makeFile "frequency gain\n40 10.0\n" ac_same.txt]
} -body {
    run_post shift 40 4 [file join [temporaryDirectory] absent_tone.txt] $same
} -returnCodes error -match glob -result {*no table at*}

test post-shift-garbled-ac {a small-signal gain that is no number fails} -setup {
    set tone [write_mains_tone mains_tone.txt]
    set garbled [makeFile "frequency gain\n40 ten\n" ac_garbled.txt]
} -body {
    run_post shift 40 4 $tone $garbled
} -returnCodes error -match glob -result {*not a finite number: ten*}

test post-shift-other-frequency {a small-signal table at another frequency fails} -setup {
    set tone [write_mains_tone mains_tone.txt]
    set other [makeFile "frequency gain\n50 10.0\n" ac_other.txt]
} -body {
    run_post shift 40 4 $tone $other
} -returnCodes error -match glob -result {*no gain at 40*}

test post-shift-short {a window longer than the record fails} -setup {
    set tone [write_mains_tone mains_tone.txt]
    set same [makeFile "frequency gain\n40 10.0\n" ac_same.txt]
} -body {
    run_post shift 40 8 $tone $same
} -returnCodes error -match glob -result {*record covers*}

test post-shift-no-periods {a count of periods that is no integer fails} -body {
    run_post shift 40 four
} -returnCodes error -match glob -result {*not a count of periods*}

# re-fires and recovery

# rst at steps + 1 samples, from a supply and a base level over time, and a pulse of 1 ms at each start
proc pulse_record {steps step supply base pulse pulses} {
    set times {}
    set values {}
    set supplies {}
    for {set i 0} {$i <= $steps} {incr i} {
        set time [expr {$i*$step}]
        set level [apply $supply $time]
        set value [apply $base $time $level]
        foreach start $pulses {
            if {$time >= $start && $time < $start + 1e-3} {
                set value [apply $pulse $level]
            }
        }
        lappend times $time
        lappend values $value
        lappend supplies $level
    }
    list $times $values $supplies
}

# rst samples every 0.5 ms: high from 0.5 to 2 ms, then a pulse of the given height at each start
proc rst_record {pulses {height 0.6} {supply 0.6}} {
    pulse_record 100 0.5e-3 [list time [list return $supply]] \
        {{time supply} {expr {$time >= 0.5e-3 && $time < 2e-3 ? $supply : 0.0}}} \
        [list supply [list return $height]] $pulses
}

proc write_rst {name pulses} {
    lassign [rst_record $pulses] times values supplies
    set text "time rst supply\n"
    foreach time $times value $values supply $supplies {
        append text "$time $value $supply\n"
    }
    makeFile $text $name
}

test refires-known {two pulses after the release count two, the power-up hold none} -body {
    measure::refires {*}[rst_record {10e-3 30e-3}]
} -result 2

test refires-none {a release alone counts zero} -body {
    measure::refires {*}[rst_record {}]
} -result 0

test refires-from {a pulse before the start time is not counted} -body {
    measure::refires {*}[rst_record {10e-3 30e-3}] 20e-3
} -result 1

test refires-threshold {a 0.4 V pulse is high on a 0.6 V supply and low on 1.0 V} -body {
    list [measure::refires {*}[rst_record {10e-3} 0.4 0.6]] [measure::refires {*}[rst_record {10e-3} 0.4 1.0]]
} -result {1 0}

test refires-ramp-start {a line a hair above half a supply still at zero is no release, so the hold that follows is not counted} -body {
    measure::refires {0 1e-7 2e-7 1e-4 1e-3 2e-3 3e-3 4e-3} \
        {4e-71 1.6e-4 3.3e-4 1.17 1.17 0 0 0} {0 6e-4 1.2e-3 0.6 0.6 0.6 0.6 0.6}
} -result 0

test refires-ramp-dip {a dip under half the supply during the ramp is no release} -body {
    measure::refires {0 2e-5 5e-5 6e-5 1e-4 1e-3 2e-3 3e-3} \
        {0 0.1 0.16 0.35 0.65 1.2 0 0} {0 0.11 0.37 0.37 0.65 0.65 0.65 0.65}
} -result 0

# supply up to 0.55 V in 0.1 ms, moved to 0.65 V between 10 and 110 ms, released at 1 ms
proc drift_record {pulses} {
    pulse_record 1500 1e-4 \
        {time {expr {$time < 1e-4 ? 5500*$time : ($time < 10e-3 ? 0.55 : ($time < 110e-3 ? 0.55 + ($time - 10e-3) : 0.65))}}} \
        {{time supply} {expr {$time < 1e-3 ? 2*$supply : 0}}} \
        {supply {return $supply}} $pulses
}

test refires-drift-release {a release before the supply moves up is still the release} -body {
    measure::refires {*}[drift_record {}] 0.13
} -result 0

test refires-drift-late {a rise after 130 ms with no fall before the supply moved counts} -body {
    list [measure::refires {*}[drift_record {140e-3}] 0.13] [measure::refires {*}[drift_record {60e-3 140e-3}] 0.13]
} -result {1 1}

test refires-never-released {a line that never falls fails} -body {
    measure::refires {0 1e-3 2e-3} {0.6 0.6 0.6} {0.6 0.6 0.6}
} -returnCodes error -match glob -result {*never falls*}

test post-refires {the most of several records, in either order} -setup {
    set one [write_rst rst_one.txt {10e-3}]
    set three [write_rst rst_three.txt {10e-3 20e-3 30e-3}]
} -body {
    list [figure [run_post refires 0 $one $three] refire_count] [figure [run_post refires 0 $three $one] refire_count]
} -result {3 3}

test post-refires-no-time {a start time that is no number fails} -body {
    run_post refires soon
} -returnCodes error -match glob -result {*not a time*}

# outputs 0.3 V apart until 30 ms, then 20 mV apart, around 0.3 V on a 0.6 V supply
proc outputs_record {{rail_until 0} {glitch {}}} {
    set text "time outp outn supply\n"
    for {set step 0} {$step <= 500} {incr step} {
        set time [expr {$step*0.1e-3}]
        set difference [expr {$time < 30e-3 ? 0.3 : 0.02}]
        if {$glitch ne "" && $time >= [lindex $glitch 0] && $time < [lindex $glitch 1]} {
            set difference 0.1
        }
        set outp [expr {0.3 + $difference/2}]
        set outn [expr {0.3 - $difference/2}]
        if {$time < $rail_until} {
            set outn 0.05
            set outp 0.07
        }
        append text "$time $outp $outn 0.6\n"
    }
    return $text
}

proc recovery_of {text step} {
    set path [makeFile $text outputs.txt]
    set table [measure::read_table $path]
    measure::recovery [measure::column $table time] [measure::column $table outp] \
        [measure::column $table outn] [measure::column $table supply] $step
}

test recovery-known {outputs back 20 ms after a step at 10 ms} -body {
    format %.4f [recovery_of [outputs_record] 10e-3]
} -result 0.0200

test recovery-rail {outputs close together but near a rail are not yet linear} -body {
    format %.4f [recovery_of [outputs_record 38e-3] 10e-3]
} -result 0.0280

test recovery-left-again {a second excursion restarts the time} -body {
    format %.4f [recovery_of [outputs_record 0 {40e-3 42e-3}] 10e-3]
} -result 0.0320

test recovery-never {outputs still apart at the end fail} -body {
    recovery_of [outputs_record 60e-3] 10e-3
} -returnCodes error -match glob -result {*outside the linear range*}

test post-recovery {the post prints the recovery in ms} -setup {
    set path [makeFile [outputs_record] outputs.txt]
} -body {
    figure [run_post recovery 10e-3 $path] recovery_ms
} -result 20.000

# crossings record

test crossings-values {values land under their row and corner} -setup {
    set path [makeFile "row,where,value,unit,netlist\nfunction,fs_cold_055,19.2,dB,schematic\nfunction,sf_hot_065,18.7,dB,schematic\n" values.csv]
} -body {
    set rows [crossings::read_values $path]
    list [dict get $rows function fs_cold_055] [dict get $rows function sf_hot_065] [crossings::cell $rows startup fs_cold_055]
} -result {19.2 18.7 {not measured}}

test crossings-garbled {a value that is no number fails} -setup {
    set path [makeFile "row,where,value,unit,netlist\nfunction,fs_cold_055,high,dB,schematic\n" values.csv]
} -body {
    crossings::read_values $path
} -returnCodes error -match glob -result {*not a number*}

test crossings-missing {a missing values table fails} -body {
    crossings::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {*nothing to read*}

test crossings-posts {post figures fill a row the values table left out, and never replace one} -setup {
    set folder [makeDirectory run]
    file mkdir [file join $folder loop_cm fs_hot_055] [file join $folder loop_cm ss_cold_065]
    makeFile "post loop: loop gain never crosses 0 dB\n" post.log [file join $folder loop_cm fs_hot_055]
    makeFile "pm_deg = 87.36\nloop_low_db = 48.51\n" post.log [file join $folder loop_cm ss_cold_065]
} -body {
    set rows [crossings::read_posts [dict create loop_dc_gain [dict create ss_cold_065 12.0]] $folder loop_cm {pm_deg pm_common_mode loop_low_db loop_dc_gain}]
    list [crossings::cell $rows pm_common_mode ss_cold_065 %.1f] [crossings::cell $rows loop_dc_gain ss_cold_065 %.1f] [crossings::cell $rows pm_common_mode fs_hot_055]
} -cleanup {
    removeDirectory run
} -result {87.4 12.0 {not measured}}

test crossings-posts-garbled {a post figure that is no number fails} -setup {
    set folder [makeDirectory run]
    file mkdir [file join $folder loop_cm tt]
    makeFile "pm_deg = wide\n" post.log [file join $folder loop_cm tt]
} -body {
    crossings::read_posts {} $folder loop_cm {pm_deg pm_common_mode}
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*not a number*}

test crossings-corners {corners are read in order with their passives} -setup {
    set path [makeFile "include = \"x\"\n\n\[\[corner\]\]\nname = \"fs_hot_055\"\nprocess = \"fs\"\nvdd = 0.55\ntemp = 70\n\n\[\[corner\]\]\nname = \"ss_cold_passives_low\"\nprocess = \"ss\"\nvdd = 0.55\ntemp = 0\nres = \"low\"\ncap = \"low\"\n\n\[\[bench\]\]\nname = \"ac\"\n" crossings.toml]
} -body {
    lmap corner [crossings::read_corners $path] {list [dict get $corner name] [dict get $corner vdd] [dict get $corner res]}
} -result {{fs_hot_055 0.55 typical} {ss_cold_passives_low 0.55 low}}

# datasheet plots

test plots-record-known {the scale and the named columns come back in order} -setup {
    set path [makeFile "time outp rst supply\n0 0.1 0.5 0.6\n5e-3 0.2 0.4 0.6\n10e-3 0.3 0.0 0.6\n" startup.txt]
} -body {
    plots::read_record $path {rst outp} 0 10e-3
} -result {{0 5e-3 10e-3} {0.5 0.4 0.0} {0.1 0.2 0.3}}

test plots-record-short {a record that stops at 100 kHz of 1 MHz fails} -body {
    plots::read_record [file join $cases plots_gain_short.txt] gain_db 0.01 1e6
} -returnCodes error -match glob -result {*ends at 1.0000000000e+05, not 1e6}

test plots-record-late {a record from 10 mHz read as one from 1 mHz fails} -body {
    plots::read_record [file join $cases plots_gain_short.txt] gain_db 0.001 1e5
} -returnCodes error -match glob -result {*starts at 1.0000000000e-02, not 0.001}

test plots-record-nan {a nan in a curve fails} -body {
    plots::read_record [file join $cases plots_noise_nan.txt] density_nv 0.1 1e4
} -returnCodes error -match glob -result {*not a finite number: nan}

test plots-record-falling {a scale that steps back fails} -setup {
    set path [makeFile "time rst\n0 0.5\n2e-3 0.4\n1e-3 0.3\n10e-3 0.0\n" falling.txt]
} -body {
    plots::read_record $path rst 0 10e-3
} -returnCodes error -match glob -result {*does not rise at 1e-3}

test plots-record-missing {a missing record fails} -body {
    plots::read_record [file join $cases no_such_record.txt] gain_db 0.01 1e6
} -returnCodes error -match glob -result {*no table*}

test plots-record-column {a column the record lacks fails} -body {
    plots::read_record [file join $cases plots_gain_short.txt] loop_db 0.01 1e5
} -returnCodes error -match glob -result {*no column loop_db*}

test plots-figure-known {figures as echo and as meas print them} -body {
    set log [file join $cases plots_run.log]
    list [plots::figure $log gain_40hz_db] [plots::figure $log f_high_pass_simulator_hz] [plots::figure $log rst_op_mv]
} -result {1.957126e+01 1.405800e-01 6.40066E-05}

test plots-figure-missing {a figure the log lacks fails} -body {
    plots::figure [file join $cases plots_run.log] f_low_pass_hz
} -returnCodes error -match glob -result {*no f_low_pass_hz}

test plots-figure-garbled {a figure that is no number fails} -body {
    plots::figure [file join $cases plots_run.log] vn_1hz_nv
} -returnCodes error -match glob -result {*not a number: wide}

test plots-figure-twice {a figure printed twice fails} -body {
    plots::figure [file join $cases plots_run.log] vn_100hz_nv
} -returnCodes error -match glob -result {*printed 2 times}

test plots-corner {process, supply, temperature and passives from the deck's first line} -setup {
    set cold [makeFile "* run at ss, 0.55 V, 0 C, res high, cap high\n.temp 0\n" cold.sp]
    set typical [makeFile "* run at tt, 0.6 V, 27 C\n.temp 27\n" typical.sp]
} -body {
    list [plots::corner_text $cold] [plots::corner_text $typical]
} -result {{ss, 0.55 V, 0 C, res high, cap high} {tt, 0.60 V, 27 C}}

test plots-corner-garbled {a deck without the corner line fails} -setup {
    set path [makeFile "julvane plot_ac\n.temp 27\n" plain.sp]
} -body {
    plots::corner_text $path
} -returnCodes error -match glob -result {*no corner line*}

test plots-hertz {frequencies with their prefixes} -body {
    lmap value {136127 0.14058 2723 1.2e6 40 999.6} {plots::hertz $value}
} -result {{136 kHz} {141 mHz} {2.72 kHz} {1.2 MHz} {40 Hz} {1 kHz}}

test plots-figures {three figures with no exponent in the usual range} -body {
    lmap value {1003.87 820.845 67.6035 3.18 0.00082326 2.5e6} {plots::figures $value}
} -result {1004 821 67.6 3.18 0.000823 2.5e+06}

test plots-script-no-runs {the script fails on empty run folders and draws nothing} -setup {
    set runs [makeDirectory runs]
    set output [makeDirectory pictures]
} -body {
    set code [catch {exec tclsh [file join $root tools plots.tcl] $runs $runs $output "make plots" "make plots"} message]
    list $code [string match "plots: no table at *gain.txt" $message] [glob -nocomplain -directory $output *.png]
} -cleanup {
    removeDirectory runs
    removeDirectory pictures
} -result {1 1 {}}
# band rms

# 4 kHz for 10 s: an offset, one tone inside 1 to 200 Hz and two outside
proc band_record {inside {outside 1.0} {noise 0.0}} {
    expr {srand(7)}
    set times {}
    set values {}
    for {set step 0} {$step < 40000} {incr step} {
        set time [expr {$step/4000.0}]
        lappend times $time
        lappend values [expr {0.3 + $inside*sin(2*[pi]*50.3*$time)
            + $outside*(sin(2*[pi]*230*$time) + sin(2*[pi]*600*$time))
            + $noise*sqrt(3)*(2*rand() - 1)}]
    }
    list $times $values
}

test band-rms-tone {a 1 V tone at 50.3 Hz reads 0.7071 V beside tones at 230 and 600 Hz} -body {
    format %.4f [measure::band_rms {*}[band_record 1.0] 1 200 8192]
} -result 0.7071

test band-rms-double {twice the tone reads twice the rms} -body {
    format %.4f [measure::band_rms {*}[band_record 2.0] 1 200 8192]
} -result 1.4142

test band-rms-white {unit-variance white noise at 4 kHz reads sqrt(199/2000) within 3%} -body {
    set rms [measure::band_rms {*}[band_record 0.0 0.0 1.0] 1 200 8192]
    expr {abs($rms/sqrt(199/2000.0) - 1) < 0.03}
} -result 1

test band-rms-swapped {a band given high edge first fails} -body {
    measure::band_rms {*}[band_record 1.0] 200 1 8192
} -returnCodes error -match glob -result {*no band*}

test band-rms-short {a record shorter than a segment fails} -body {
    measure::band_rms {0 1e-3 2e-3} {0 1 0} 1 200 16
} -returnCodes error -match glob -result {*shorter than a segment*}

test band-rms-uneven {uneven sampling fails} -body {
    lassign [band_record 1.0] times values
    lset times 100 [expr {[lindex $times 100] + 1e-4}]
    measure::band_rms $times $values 1 200 8192
} -returnCodes error -match glob -result {*uneven sampling*}

test band-rms-nyquist {a band past half the sample rate fails} -body {
    measure::band_rms {*}[band_record 1.0] 1 3000 8192
} -returnCodes error -match glob -result {*above half the sample rate*}

test fft-impulse {a unit impulse at sample 1 of 8 turns by 45 degrees a bin} -body {
    lassign [measure::fft {0 1 0 0 0 0 0 0} {0 0 0 0 0 0 0 0}] re im
    list [format %.4f [lindex $re 1]] [format %.4f [lindex $im 1]] [format %.4f [lindex $re 4]]
} -result {0.7071 -0.7071 -1.0000}

test fft-length {a length that is no power of 2 fails} -body {
    measure::fft {1 2 3} {0 0 0}
} -returnCodes error -match glob -result {*not a power of 2*}

# transitions

test transitions-known {a pulse from 2 to 4 ms rises and falls once} -body {
    measure::transitions {0 1e-3 2e-3 3e-3 4e-3 5e-3} {1 0 1 1 0 0} 0.5
} -result {{1e-3 0} {2e-3 1} {4e-3 0}}

test transitions-level {a 0.4 V line crosses 0.3 V and not 0.5 V} -body {
    list [measure::transitions {0 1 2} {0 0.4 0} 0.3] [measure::transitions {0 1 2} {0 0.4 0} 0.5]
} -result {{{1 1} {2 0}} {}}

test transitions-empty {one sample fails} -body {
    measure::transitions {0} {1} 0.5
} -returnCodes error -match glob -result {*two or more*}

# model records

test records-params {the typed parameters read back, with their noise densities} -body {
    set params [records::read_params [file join $cases model_tt.params]]
    list [dict get $params vn_white_v] [dict get $params vn_flicker_v] [dict size $params]
} -result {60e-9 1.2e-6 35}

test records-garbled {a value in the wrong units fails} -body {
    records::read_params [file join $cases model_garbled.params]
} -returnCodes error -match glob -result {*not name = value: cload_f = 2 pF}

test records-missing {a missing parameter file fails} -body {
    records::read_params [file join $cases no_such.params]
} -returnCodes error -match glob -result {*no parameter file*}

test records-quiet {the quiet copy has both densities at zero and the rest unchanged} -setup {
    set target [makeFile {} quiet.params]
} -body {
    set params [records::read_params [records::quiet_copy [file join $cases model_tt.params] $target]]
    list [dict get $params vn_white_v] [dict get $params vn_flicker_v] [dict get $params cin_f] [dict size $params]
} -result {0 0 22e-12 35}

test records-quiet-missing {a file without the noise densities fails} -setup {
    set source [makeFile "vdd_v = 0.6\nvn_white_v = 1e-9\n" partial.params]
    set target [makeFile {} quiet.params]
} -body {
    records::quiet_copy $source $target
} -returnCodes error -match glob -result {*1 of the two noise densities*}

test records-document {the section names its parameters and run, and refers the noise through the 1 mVpp gain} -body {
    set text [records::document [file join $cases model_tt.params] "the tt block benches" \
        {{0.5 20.0 0.01 0.02 0 0 0.0224} {1 20.0 0.01 0.02 0 0 0.0224}} 30e-6 \
        {{0.00205} {0.00405} 0.00207 0.00406}]
    list [string match "*generated by tools/records.tcl*model_tt.params*the tt block benches*" $text] \
        [string match "*from the record\n     - 3.000 uVrms*" $text] \
        [string match "*rst fires\n     - 2.050 ms*" $text] \
        [string match "*with rst low\n     - 4.060 ms*" $text]
} -result {1 1 1 1}

test records-no-reference {distortion rows without 1 mVpp fail} -body {
    records::document [file join $cases model_tt.params] run {{5 20.0 0 0 0 0 0}} 30e-6 {{} {} 0 0}
} -returnCodes error -match glob -result {*no 1 mVpp row*}

test records-no-run {a run with no name fails} -body {
    exec tclsh [file join $root tools records.tcl] [file join $cases model_tt.params] " " [file join [temporaryDirectory] records.rst]
} -returnCodes error -match glob -result {*no run named*}

# inputs that must fail

test table-missing {a missing record fails} -body {
    run_post loop [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a field that is no number fails} -body {
    run_post loop [file join $cases garbled_loop.txt]
} -returnCodes error -match glob -result {*not a finite number*}

test table-nan {a nan field fails} -body {
    run_post loop [file join $cases nan_loop.txt]
} -returnCodes error -match glob -result {*not a finite number: nan*}

test table-ragged {a short row fails} -body {
    run_post loop [file join $cases ragged_loop.txt]
} -returnCodes error -match glob -result {*row of*}

test table-empty {a header alone fails} -body {
    run_post gain [file join $cases empty_tone.txt]
} -returnCodes error -match glob -result {*fewer than 2 rows*}

test post-unknown-mode {an unknown mode fails} -body {
    run_post slope
} -returnCodes error -match glob -result {*usage*}

source [file join $root tests model.tcl]
source [file join $root tests wellcheck.tcl]

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
cleanupTests
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
