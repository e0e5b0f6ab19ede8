#!/usr/bin/env tclsh
# usage: records.tcl PARAMS RUN OUTPUT
# PARAMS is a model parameter file and RUN names the run that wrote it

source [file join [file dirname [info script]] measure.tcl]

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable amplitudes {0.5 1 2 5 10 20}
}

# name = value lines; the model checks the set itself
proc records::read_params {path} {
    set params [dict create]
    foreach line [measure::lines $path "no parameter file at"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: not name = value: $line"
        }
        dict set params $name $value
    }
    foreach name {vn_white_v vn_flicker_v} {
        if {![dict exists $params $name]} {
            error "$path: no $name"
        }
    }
    return $params
}

# a copy with both noise densities at zero, for the distortion runs
proc records::quiet_copy {path target} {
    set text ""
    set found 0
    foreach line [measure::lines $path "no parameter file at"] {
        if {[regexp {^\s*(vn_white_v|vn_flicker_v)\s*=} $line -> name]} {
            set line "$name = 0"
            incr found
        }
        append text $line\n
    }
    if {$found != 2} {
        error "$path: $found of the two noise densities found"
    }
    set channel [open $target w]
    puts -nonewline $channel [string trimright $text \n]\n
    close $channel
    return $target
}

proc records::build {folder top} {
    variable root
    set program [file join $folder $top.vvp]
    exec iverilog -g2012 -o $program [file join $root model julvane_channel.sv] \
        [file join $root model records ${top}_top.sv] 2>@1
    return $program
}

# the model stops with a non-zero exit on a bad parameter or a not-a-number output
proc records::simulate {program args} {
    exec vvp -n $program {*}$args 2>@1
}

# gain and harmonics at 40 Hz over the last four periods of each record
proc records::distortion {folder params} {
    variable amplitudes
    set program [build $folder thd]
    set rows {}
    foreach amplitude $amplitudes {
        set path [file join $folder thd_$amplitude.txt]
        simulate $program +params=$params +mvpp=$amplitude +out=$path
        set table [measure::read_table $path]
        set times [measure::column $table time]
        set outputs [measure::column $table vout]
        set start [lindex $times 0]
        set input [measure::tone $times [measure::column $table vin] 40 $start 4]
        set harmonics [measure::harmonics $times $outputs 40 $start 4]
        set fundamental [lindex $harmonics 0]
        set row [list $amplitude [expr {20.0*log10($fundamental/$input)}]]
        foreach harmonic [lrange $harmonics 1 end] {
            lappend row [expr {100.0*$harmonic/$fundamental}]
        }
        lappend row [measure::distortion $harmonics]
        lappend rows $row
    }
    return $rows
}

# output rms from 1 to 200 Hz in a 10 s record, in 2 s segments
proc records::noise {folder params} {
    set program [build $folder noise]
    set path [file join $folder noise.txt]
    simulate $program +params=$params +out=$path
    set table [measure::read_table $path]
    measure::band_rms [measure::column $table time] [measure::column $table vout] 1 200 8192
}

# rst edges after the step, and the time back to the linear range counted two ways:
# with the hold's outputs at vocm as linear, as the transistor recovery bench reads it,
# and from when the outputs stay linear with rst low
proc records::restore {folder params} {
    set program [build $folder restore]
    set path [file join $folder restore.txt]
    set log [simulate $program +params=$params +out=$path]
    if {![regexp -line {^step_s = (\S+)$} $log -> step] || ![string is double -strict $step]} {
        error "no step time in: $log"
    }
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set outp [measure::column $table outp]
    set outn [measure::column $table outn]
    set supplies [measure::column $table supply]
    set resets [measure::column $table rst]

    set fires {}
    set releases {}
    foreach transition [measure::transitions $times $resets 0.5] {
        lassign $transition time rising
        if {$time < $step} continue
        if {$rising} {
            lappend fires [expr {$time - $step}]
        } else {
            lappend releases [expr {$time - $step}]
        }
    }

    set held_p {}
    set held_n {}
    foreach p $outp n $outn supply $supplies reset $resets {
        lappend held_p [expr {$reset > 0.5 ? $supply : $p}]
        lappend held_n [expr {$reset > 0.5 ? $supply : $n}]
    }
    set linear [measure::recovery $times $outp $outn $supplies $step]
    set released [measure::recovery $times $held_p $held_n $supplies $step]
    list $fires $releases $linear $released
}

proc records::milliseconds {times} {
    if {![llength $times]} {
        return "none"
    }
    set text {}
    foreach time $times {
        lappend text [format %.3f [expr {1000.0*$time}]]
    }
    join $text ", "
}

proc records::document {path run distortion output_rms restore} {
    set params [read_params $path]
    set gain_db [lindex [lsearch -exact -real -index 0 -inline $distortion 1.0] 1]
    if {$gain_db eq ""} {
        error "no 1 mVpp row to refer the noise to the input"
    }
    set gain [expr {10**($gain_db/20.0)}]
    set white [dict get $params vn_white_v]
    set flicker [dict get $params vn_flicker_v]
    set density_rms [expr {sqrt($white*$white*199.0 + $flicker*$flicker*log(200.0))}]
    lassign $restore fires releases linear released

    set text ".. generated by tools/records.tcl from ``$path`` ($run); do not edit\n\n"
    append text "Model records\n=============\n\n"
    append text "These records come from the real-number model of one channel (``model/julvane_channel.sv``) in Icarus, with the parameters of ``$path``, which come from $run. They are figures of the model, not of transistors.\n\n"

    append text "Distortion at 40 Hz\n-------------------\n\n"
    append text "A differential tone through the electrode model is applied from the release of rst on, and each record is read over four periods after two. "
    append text "These runs use the parameters with both noise densities at zero, so that the harmonics are the model's own.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text "   * - Input (mVpp)\n     - Gain (dB)\n     - H2 (%)\n     - H3 (%)\n     - H4 (%)\n     - H5 (%)\n     - THD (%)\n"
    foreach row $distortion {
        lassign $row amplitude gain_row h2 h3 h4 h5 thd
        append text "   * - $amplitude\n     - [format %.3f $gain_row]\n"
        foreach value [list $h2 $h3 $h4 $h5 $thd] {
            append text "     - [format %.3g $value]\n"
        }
    }

    append text "\nNoise\n-----\n\n"
    append text "A record of 10 s with the seeded noise and no input gives the differential output in 4 kHz block averages. "
    append text "Welch's method with 2 s Hann segments gives its rms from 1 to 200 Hz, which is referred to the input through the 40 Hz gain of the 1 mVpp run.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text "   * - Figure\n     - Value\n"
    append text "   * - Output noise, 1 to 200 Hz\n     - [format %.2f [expr {1e6*$output_rms}]] uVrms\n"
    append text "   * - Input-referred noise, 1 to 200 Hz, from the record\n     - [format %.3f [expr {1e6*$output_rms/$gain}]] uVrms\n"
    append text "   * - The same from vn_white_v and vn_flicker_v\n     - [format %.3f [expr {1e6*$density_rms}]] uVrms\n"
    append text "\nA 10 s record holds few averages at the 1 Hz end of the band, where the flicker noise is largest, so the figure from the record moves by several percent with the seed.\n"

    append text "\nFast restore\n------------\n\n"
    append text "A 300 mV differential electrode step with a 10 us edge is applied 20 ms after the power-up release. Times are from the step.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text "   * - Figure\n     - Value\n"
    append text "   * - rst fires\n     - [milliseconds $fires] ms\n"
    append text "   * - rst releases\n     - [milliseconds $releases] ms\n"
    append text "   * - Back to the linear range, outputs alone\n     - [format %.3f [expr {1000.0*$linear}]] ms\n"
    append text "   * - Back to the linear range with rst low\n     - [format %.3f [expr {1000.0*$released}]] ms\n"
    append text "\nThe linear range is a differential output under 50 mV with each output 0.1 V from a rail. "
    append text "During the hold both outputs sit at the trip point, which the wells bring to vocm where they reach it, so the outputs alone read as linear from the fire on, which is how the transistor recovery bench reads its record.\n"
    return $text
}

proc records::main {path run output} {
    if {[string trim $run] eq ""} {
        error "no run named for $path"
    }
    read_params $path
    set folder [file join [file dirname $output] records]
    file mkdir $folder
    set quiet [quiet_copy $path [file join $folder quiet.params]]
    set distortion [distortion $folder $quiet]
    set output_rms [noise $folder $path]
    set restore [restore $folder $path]
    set text [document $path $run $distortion $output_rms $restore]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: records.tcl PARAMS RUN OUTPUT"
        exit 2
    }
    if {[catch {records::main {*}$argv} message]} {
        puts stderr "records: $message"
        exit 1
    }
}
