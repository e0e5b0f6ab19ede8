#!/usr/bin/env tclsh
# usage: post.tcl loop|gain|thd [FILE], post.tcl shift FREQUENCY PERIODS [TONE AC],
# post.tcl refires [FROM [FILE...]], post.tcl recovery STEP [FILE]
# FILE defaults to the run folder's record

source [file join [file dirname [info script]] measure.tcl]

proc record {name {position 1}} {
    global argv env
    if {[llength $argv] > $position} {
        return [lindex $argv $position]
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "no SIGNOFF_DIR and no file given"
    }
    return [file join $env(SIGNOFF_DIR) $name]
}

proc db {ratio} {
    expr {20.0*log10($ratio)}
}

proc complex_column {table name} {
    set result {}
    foreach re [measure::column $table ${name}_re] im [measure::column $table ${name}_im] {
        lappend result [list $re $im]
    }
    return $result
}

# loop gain from voltage and current injection
proc post_loop {} {
    set table [measure::read_table [record loop.txt]]
    set frequencies [measure::column $table frequency]
    set gains {}
    foreach tv [complex_column $table tv] ix [complex_column $table ix] iy [complex_column $table iy] {
        lappend gains [measure::middlebrook $tv $ix $iy]
    }
    lassign [measure::phase_margin $frequencies $gains] margin unity
    puts [format "pm_deg = %.2f" $margin]
    puts [format "ugf_hz = %.4g" $unity]
    puts [format "loop_low_db = %.2f" [db [measure::cabs [lindex $gains 0]]]]
}

# 40 Hz gain over two periods once settled
proc post_gain {} {
    set table [measure::read_table [record tone.txt]]
    set times [measure::column $table time]
    set start [expr {[lindex $times end] - 2.0/40}]
    set input [measure::tone $times [measure::column $table vin] 40 $start 2]
    set output [measure::tone $times [measure::column $table vout] 40 $start 2]
    puts [format "gain_db = %.3f" [db [expr {$output/$input}]]]
}

proc post_thd {} {
    set table [measure::read_table [record tone.txt]]
    set times [measure::column $table time]
    set start [expr {[lindex $times end] - 4.0/40}]
    puts [format "thd_pct = %.4f" [measure::thd $times [measure::column $table vout] 40 $start 4]]
}

# tone gain over the last whole periods of the record, against the small-signal gain at that frequency
proc post_shift {} {
    global argv
    lassign [lrange $argv 1 2] frequency periods
    if {![measure::finite $frequency] || $frequency <= 0} {
        error "not a frequency: $frequency"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "not a count of periods: $periods"
    }
    set table [measure::read_table [record tone.txt 3]]
    set times [measure::column $table time]
    set start [expr {[lindex $times end] - double($periods)/$frequency}]
    set input [measure::tone $times [measure::column $table vin] $frequency $start $periods]
    set output [measure::tone $times [measure::column $table vout] $frequency $start $periods]
    if {$input <= 0} {
        error "no input tone at $frequency Hz"
    }
    set reference [measure::read_table [record ac.txt 4] 1]
    set small_signal [measure::gain_at [measure::column $reference frequency] \
        [measure::column $reference gain] $frequency]
    set gain [expr {$output/$input}]
    puts [format "tone_gain_db = %.4f" [db $gain]]
    puts [format "gain_shift_db = %.4f" [measure::shift_db $gain $small_signal]]
}

# re-fires of rst after its first release, the most of every record
proc post_refires {} {
    global argv env
    set from [lindex $argv 1]
    if {$from eq ""} {
        set from 0
    }
    if {![string is double -strict $from]} {
        error "not a time: $from"
    }
    set paths [lrange $argv 2 end]
    if {![llength $paths]} {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "no SIGNOFF_DIR and no file given"
        }
        set paths [lsort [glob -nocomplain -directory $env(SIGNOFF_DIR) rst_*.txt]]
        if {![llength $paths]} {
            error "no rst records in $env(SIGNOFF_DIR)"
        }
    }
    set most 0
    foreach path $paths {
        set table [measure::read_table $path]
        set count [measure::refires [measure::column $table time] [measure::column $table rst] \
            [measure::column $table supply] $from]
        set most [expr {max($most, $count)}]
    }
    puts "refire_count = $most"
}

# time back to the linear range after an electrode step at STEP seconds
proc post_recovery {} {
    global argv
    set step [lindex $argv 1]
    if {![string is double -strict $step]} {
        error "not a step time: $step"
    }
    set table [measure::read_table [record outputs.txt 2]]
    set seconds [measure::recovery [measure::column $table time] [measure::column $table outp] \
        [measure::column $table outn] [measure::column $table supply] $step]
    puts [format "recovery_ms = %.3f" [expr {1000.0*$seconds}]]
}

set mode [lindex $argv 0]
if {$mode ni {loop gain thd shift refires recovery}} {
    puts stderr "usage: post.tcl loop|gain|thd \[FILE\], post.tcl shift FREQUENCY PERIODS \[TONE AC\], post.tcl refires \[FROM \[FILE...\]\] or post.tcl recovery STEP \[FILE\]"
    exit 2
}
if {[catch {post_$mode} message]} {
    puts stderr "post $mode: $message"
    exit 1
}
