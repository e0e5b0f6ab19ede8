#!/usr/bin/env tclsh
# usage: plots.tcl EXTRACTED SCHEMATIC OUTPUT EXTRACTED_COMMAND SCHEMATIC_COMMAND
# EXTRACTED and SCHEMATIC are the --out folders of the two signoff sim runs of make plots

source [file join [file dirname [info script]] measure.tcl]

namespace eval plots {
    variable corners {tt ss_cold ff_hot}
    variable colours {tt "#303030" ss_cold "#1f5fbf" ff_hot "#c0392b"}
    variable largest 200000
}

# records and logs

# the scale and the named columns of a wrdata record, whose scale must rise from first to last
# so that a run cut short is refused rather than drawn as a shorter curve
proc plots::read_record {path columns first last} {
    set table [measure::read_table $path]
    set scale [lindex $table 0 0]
    set values [measure::column $table $scale]
    set result [list $values]
    foreach name $columns {
        lappend result [measure::column $table $name]
    }
    foreach column $result {
        foreach value $column {
            if {![measure::finite $value]} {
                error "$path: not a finite number: $value"
            }
        }
    }

    set previous {}
    foreach value $values {
        if {$previous ne "" && $value <= $previous} {
            error "$path: $scale does not rise at $value"
        }
        set previous $value
    }
    set start [lindex $values 0]
    set end [lindex $values end]
    if {abs($start - $first) > 1e-6*abs($first) + 1e-15} {
        error "$path: $scale starts at $start, not $first"
    }
    if {abs($end - $last) > 1e-6*abs($last) + 1e-15} {
        error "$path: $scale ends at $end, not $last"
    }
    return $result
}

# a figure printed exactly once as "name = number" in a run or post log
proc plots::figure {path name} {
    set found {}
    foreach line [measure::lines $path] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $line -> value]} {
            lappend found $value
        }
    }
    if {![llength $found]} {
        error "$path: no $name"
    }
    if {[llength $found] > 1} {
        error "$path: $name printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![measure::finite $value]} {
        error "$path: $name is not a number: $value"
    }
    return $value
}

# process, supply, temperature and passives from the first line of the deck that signoff ran
proc plots::corner_text {path} {
    set line [lindex [measure::lines $path] 0]
    if {![regexp {^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C(, res \w+, cap \w+)?$} $line -> process supply temperature passives]} {
        error "$path: no corner line: $line"
    }
    format "%s, %.2f V, %s C%s" $process $supply $temperature $passives
}

# three significant figures, with no exponent up to 999999
proc plots::figures {value} {
    if {abs($value) >= 100 && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    format %.3g $value
}

# the prefix is chosen after rounding, so 999.6 Hz reads 1 kHz
proc plots::hertz {value} {
    set value [format %.3g $value]
    foreach {scale prefix} {1e6 M 1e3 k 1 {} 1e-3 m} {
        if {abs($value) >= $scale} break
    }
    return "[figures [expr {$value/$scale}]] ${prefix}Hz"
}

proc plots::run_folder {run bench corner} {
    file join $run spec $bench $corner
}

# every record and figure, read before anything is drawn
proc plots::read_all {extracted schematic} {
    variable corners
    set data [dict create]
    foreach corner $corners {
        foreach {netlist run} [list extracted $extracted schematic $schematic] {
            set folder [run_folder $run plot_ac $corner]
            dict set data gain $netlist $corner curve [read_record [file join $folder gain.txt] gain_db 0.01 1e6]
            dict set data gain $netlist $corner where [corner_text [file join $folder run.sp]]
            foreach name {gain_40hz_db f_high_pass_simulator_hz f_low_pass_hz} {
                dict set data gain $netlist $corner $name [figure [file join $folder run.log] $name]
            }
        }

        set folder [run_folder $extracted plot_noise $corner]
        dict set data noise $corner curve [read_record [file join $folder noise.txt] density_nv 0.1 1e4]
        dict set data noise $corner where [corner_text [file join $folder run.sp]]
        foreach name {vn_1hz_nv vn_100hz_nv vn_total_uvrms} {
            dict set data noise $corner $name [figure [file join $folder run.log] $name]
        }

        foreach {bench first} {plot_loop_dm 0.01 plot_loop_cm 0.001} {
            set folder [run_folder $extracted $bench $corner]
            dict set data $bench $corner curve [read_record [file join $folder loop_gain.txt] {loop_db loop_phase_deg} $first 1e8]
            dict set data $bench $corner where [corner_text [file join $folder run.sp]]
            foreach name {pm_deg ugf_hz} {
                dict set data $bench $corner $name [figure [file join $folder post.log] $name]
            }
        }

        set folder [run_folder $extracted plot_startup $corner]
        dict set data startup $corner curve [read_record [file join $folder startup.txt] {outp outn vocm half rst} 0 10e-3]
        dict set data startup $corner where [corner_text [file join $folder run.sp]]
        foreach name {t_release_ms vocm_error_mv} {
            dict set data startup $corner $name [figure [file join $folder run.log] $name]
        }

        set folder [run_folder $extracted plot_restore $corner]
        dict set data restore $corner curve [read_record [file join $folder outputs.txt] {outp outn rst} 0 90e-3]
        dict set data restore $corner where [corner_text [file join $folder run.sp]]
        dict set data restore $corner recovery_ms [figure [file join $folder post.log] recovery_ms]
    }
    return $data
}

proc plots::corners_caption {entries} {
    variable corners
    set parts {}
    foreach corner $corners {
        lappend parts "$corner ([dict get $entries $corner where])"
    }
    return "Corners: [join $parts {, }]."
}

# gnuplot scripts

proc plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

proc plots::block {name columns} {
    set text "\$$name << EOD\n"
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        append text [join [lmap column $columns {lindex $column $index}] " "] \n
    }
    append text "EOD\n"
}

# terminal, title and caption lines at the foot of the image; the panels follow
proc plots::page {path width height title captions} {
    set text "set encoding utf8\n"
    append text "set terminal pngcairo noenhanced size $width,$height font \"DejaVu Sans,11\"\n"
    append text "set output [quote $path]\n"
    append text "set multiplot\n"
    append text "set label 1 [quote $title] at screen 0.5,0.975 center font \",13\"\n"
    set line 0
    foreach caption [lreverse $captions] {
        append text "set label [expr {2 + $line}] [quote $caption] at screen 0.008,[expr {(8.0 + 17*$line)/$height}] left font \",9\"\n"
        incr line
    }
    append text "set grid\nset key at screen 0.63,[expr {1.0 - 55.0/$height}] left top vertical Left reverse\n"
    return $text
}

proc plots::panel {left right bottom top} {
    return "set lmargin at screen $left\nset rmargin at screen $right\nset bmargin at screen $bottom\nset tmargin at screen $top\n"
}

proc plots::plot {curves} {
    return "plot [join $curves {, }]\nunset label\n"
}

proc plots::colour {corner} {
    variable colours
    return "lc rgb \"[dict get $colours $corner]\""
}

proc plots::run_gnuplot {script path} {
    variable largest
    file delete $path
    exec gnuplot << $script
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    if {[file size $path] > $largest} {
        error "$path is [file size $path] bytes, over $largest"
    }
}

# panels from top to bottom between the title and the caption lines, as {bottom top} pairs
proc plots::stack {count height captions} {
    set top [expr {1.0 - 60.0/$height}]
    set bottom [expr {(62.0 + 17*[llength $captions])/$height}]
    set gap [expr {25.0/$height}]
    set size [expr {($top - $bottom - ($count - 1)*$gap)/$count}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set upper [expr {$top - $index*($size + $gap)}]
        lappend result [list [format %.4f [expr {$upper - $size}]] [format %.4f $upper]]
    }
    return $result
}

proc plots::netlist_caption {{which "Netlist"}} {
    return "$which: core extracted from build/layout/core.gds (C only), bias, reset and pseudores from their schematics."
}

proc plots::log_frequency {low high} {
    return "set logscale x\nset xtics 10\nset format x \"%.0s%c\"\nset xrange \[$low:$high\]\n"
}

proc plots::gain {data output extracted_command schematic_command} {
    variable corners
    set path [file join $output gain.png]
    foreach corner $corners {
        if {[dict get $data gain extracted $corner where] ne [dict get $data gain schematic $corner where]} {
            error "the extracted and schematic runs at $corner differ: [dict get $data gain extracted $corner where] and [dict get $data gain schematic $corner where]"
        }
    }
    set captions [list \
        [corners_caption [dict get $data gain extracted]] \
        [netlist_caption "Left, extracted netlist"] \
        "Right, schematic netlist: every block from its schematic (signoff sim --schematic)." \
        "The low -3 dB corner is the simulator's, set by ngspice's default gmin of 1e-12 S across the gate junctions." \
        "Left, from make plots: $extracted_command" \
        "Right, from make plots: $schematic_command"]
    set height 800
    set script [page $path 1500 $height "Differential gain, electrodes 1 Mohm || 4.7 nF, 2 pF loads" $captions]
    foreach netlist {extracted schematic} {
        foreach corner $corners {
            append script [block gain_${netlist}_$corner [lrange [dict get $data gain $netlist $corner curve] 0 1]]
        }
    }
    append script [log_frequency 0.01 1e6]
    append script "set xlabel \"Frequency (Hz)\"\nset ylabel \"Gain (dB)\"\nset yrange \[-30:25\]\n"
    append script "set key inside center bottom vertical Left reverse\n"
    lassign [lindex [stack 1 $height $captions] 0] bottom top
    foreach netlist {extracted schematic} title {"Extracted core" "Schematic"} left {0.05 0.55} {
        append script [panel $left [expr {$left + 0.42}] $bottom [expr {$top - 0.02}]]
        append script "set title [quote $title]\n"
        set curves {}
        foreach corner $corners {
            set entry [dict get $data gain $netlist $corner]
            set label [format "%s: %.2f dB at 40 Hz, -3 dB at %s and %s" $corner [dict get $entry gain_40hz_db] \
                [hertz [dict get $entry f_high_pass_simulator_hz]] [hertz [dict get $entry f_low_pass_hz]]]
            lappend curves "\$gain_${netlist}_$corner using 1:2 with lines lw 2 [colour $corner] title [quote $label]"
        }
        append script [plot $curves]
    }
    append script "unset multiplot\n"
    run_gnuplot $script $path
}

proc plots::noise {data output command} {
    variable corners
    set path [file join $output noise.png]
    set totals {}
    foreach corner $corners {
        lappend totals "$corner [figures [dict get $data noise $corner vn_total_uvrms]] uVrms"
    }
    set captions [list \
        [corners_caption [dict get $data noise]] \
        [netlist_caption] \
        "Electrode resistors noiseless. The gate path's leakage noise is left out, since the kit's junction diodes carry none." \
        "Integrated from 0.1 Hz to 10 kHz: [join $totals {, }]." \
        "From make plots: $command"]
    set height 700
    set script [page $path 1400 $height "Input-referred noise density, differential" $captions]
    foreach corner $corners {
        append script [block noise_$corner [dict get $data noise $corner curve]]
    }
    append script [log_frequency 0.1 1e4]
    append script "set xlabel \"Frequency (Hz)\"\nset logscale y\nset ylabel \"Noise density (nV/√Hz)\"\n"
    lassign [lindex [stack 1 $height $captions] 0] bottom top
    append script [panel 0.07 0.6 $bottom $top]
    set curves {}
    foreach corner $corners {
        set entry [dict get $data noise $corner]
        set label "$corner: [figures [dict get $entry vn_1hz_nv]] nV/√Hz at 1 Hz, [figures [dict get $entry vn_100hz_nv]] nV/√Hz at 100 Hz"
        lappend curves "\$noise_$corner using 1:2 with lines lw 2 [colour $corner] title [quote $label]"
    }
    append script [plot $curves]
    append script "unset multiplot\n"
    run_gnuplot $script $path
}

proc plots::loop {data output command bench name title low phase_step} {
    variable corners
    set path [file join $output $name.png]
    set captions [list \
        [corners_caption [dict get $data $bench]] \
        [netlist_caption] \
        "Loop gain by double injection, read as -return/injection, so the phase margin is 180 deg plus the phase at 0 dB." \
        "From make plots: $command"]
    set height 900
    set script [page $path 1300 $height $title $captions]
    foreach corner $corners {
        append script [block ${bench}_$corner [dict get $data $bench $corner curve]]
    }
    append script [log_frequency $low 1e8]
    lassign [stack 2 $height $captions] upper lower

    append script [panel 0.08 0.6 {*}$upper]
    append script "set ylabel \"Loop gain (dB)\"\nset format x \"\"\n"
    set curves {}
    foreach corner $corners {
        set entry [dict get $data $bench $corner]
        set label [format "%s: margin %.1f deg at %s" $corner [dict get $entry pm_deg] [hertz [dict get $entry ugf_hz]]]
        lappend curves "\$${bench}_$corner using 1:2 with lines lw 2 [colour $corner] title [quote $label]"
    }
    lappend curves "0 with lines dt 2 lc rgb \"#808080\" notitle"
    append script [plot $curves]

    append script [panel 0.08 0.6 {*}$lower]
    append script "set format x \"%.0s%c\"\nset xlabel \"Frequency (Hz)\"\nset ylabel \"Loop phase (deg)\"\nset ytics $phase_step\nunset key\n"
    set curves {}
    foreach corner $corners {
        lappend curves "\$${bench}_$corner using 1:3 with lines lw 2 [colour $corner] notitle"
    }
    lappend curves "-180 with lines dt 2 lc rgb \"#808080\" notitle"
    append script [plot $curves]
    append script "unset multiplot\n"
    run_gnuplot $script $path
}

proc plots::startup {data output command} {
    variable corners
    set path [file join $output startup.png]
    set captions [list \
        [corners_caption [dict get $data startup]] \
        [netlist_caption] \
        "gmin 1e-18, gear integration, steps of at most 2 us. Release is the fall of rst through vdd/2, timed from the start of the ramp." \
        "From make plots: $command"]
    set height 1000
    set script [page $path 1400 $height "Start-up from a 100 us supply ramp, electrodes at 0 V" $captions]
    foreach corner $corners {
        append script [block startup_$corner [dict get $data startup $corner curve]]
    }
    append script "set xrange \[0:10\]\nset format x \"\"\n"
    lassign [stack 3 $height $captions] outputs common reset

    append script [panel 0.07 0.6 {*}$outputs]
    append script "set ylabel \"Outputs (V)\"\n"
    set curves {}
    foreach corner $corners {
        set entry [dict get $data startup $corner]
        set label [format "%s: released at %.2f ms, %.2f mV from vdd/2 at 10 ms" $corner \
            [dict get $entry t_release_ms] [dict get $entry vocm_error_mv]]
        lappend curves "\$startup_$corner using (1e3*\$1):2 with lines lw 2 [colour $corner] title [quote $label]"
        lappend curves "\$startup_$corner using (1e3*\$1):3 with lines lw 2 dt 2 [colour $corner] notitle"
        lappend curves "\$startup_$corner using (1e3*\$1):5 with lines lw 1 dt 3 [colour $corner] notitle"
    }
    lappend curves "keyentry with lines lw 2 lc rgb \"#000000\" title \"outp\""
    lappend curves "keyentry with lines lw 2 dt 2 lc rgb \"#000000\" title \"outn\""
    lappend curves "keyentry with lines lw 1 dt 3 lc rgb \"#000000\" title \"vdd/2\""
    append script [plot $curves]

    append script [panel 0.07 0.6 {*}$common]
    append script "set ylabel \"Common mode - vdd/2 (mV)\"\nunset key\n"
    set curves {}
    foreach corner $corners {
        lappend curves "\$startup_$corner using (1e3*\$1):(1e3*(\$4 - \$5)) with lines lw 2 [colour $corner] notitle"
    }
    append script [plot $curves]

    append script [panel 0.07 0.6 {*}$reset]
    append script "set ylabel \"rst (V)\"\nset xlabel \"Time (ms)\"\nset format x \"%g\"\n"
    set curves {}
    foreach corner $corners {
        lappend curves "\$startup_$corner using (1e3*\$1):6 with lines lw 2 [colour $corner] notitle"
    }
    append script [plot $curves]
    append script "unset multiplot\n"
    run_gnuplot $script $path
}

proc plots::restore {data output command} {
    variable corners
    set path [file join $output restore.png]
    set captions [list \
        [corners_caption [dict get $data restore]] \
        [netlist_caption] \
        "300 mV differential electrode step at 20 ms, gmin 1e-18, gear integration. Shown from 18 to 40 ms of a 90 ms record that starts at power-up." \
        "Linear means both outputs 100 mV inside the rails and less than 50 mV apart." \
        "From make plots: $command"]
    set height 860
    set script [page $path 1400 $height "Fast restore after a 300 mV differential electrode step" $captions]
    foreach corner $corners {
        append script [block restore_$corner [dict get $data restore $corner curve]]
    }
    append script "set xrange \[18:40\]\nset format x \"\"\n"
    lassign [stack 2 $height $captions] outputs reset

    append script [panel 0.07 0.6 {*}$outputs]
    append script "set ylabel \"Outputs (V)\"\n"
    set curves {}
    foreach corner $corners {
        set entry [dict get $data restore $corner]
        set label [format "%s: linear again %.2f ms after the step" $corner [dict get $entry recovery_ms]]
        lappend curves "\$restore_$corner using (1e3*\$1):2 with lines lw 2 [colour $corner] title [quote $label]"
        lappend curves "\$restore_$corner using (1e3*\$1):3 with lines lw 2 dt 2 [colour $corner] notitle"
    }
    lappend curves "keyentry with lines lw 2 lc rgb \"#000000\" title \"outp\""
    lappend curves "keyentry with lines lw 2 dt 2 lc rgb \"#000000\" title \"outn\""
    append script [plot $curves]

    append script [panel 0.07 0.6 {*}$reset]
    append script "set ylabel \"rst (V)\"\nset xlabel \"Time (ms)\"\nset format x \"%g\"\nunset key\n"
    set curves {}
    foreach corner $corners {
        lappend curves "\$restore_$corner using (1e3*\$1):4 with lines lw 2 [colour $corner] notitle"
    }
    append script [plot $curves]
    append script "unset multiplot\n"
    run_gnuplot $script $path
}

proc plots::main {extracted schematic output extracted_command schematic_command} {
    set data [read_all $extracted $schematic]
    file mkdir $output
    gain $data $output $extracted_command $schematic_command
    noise $data $output $extracted_command
    loop $data $output $extracted_command plot_loop_dm loop_dm "Differential loop gain, cut at the OTA inputs" 0.01 45
    loop $data $output $extracted_command plot_loop_cm loop_cm "Common-mode loop gain, cut at the DDA sense inputs" 0.001 90
    startup $data $output $extracted_command
    restore $data $output $extracted_command
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: plots.tcl EXTRACTED SCHEMATIC OUTPUT EXTRACTED_COMMAND SCHEMATIC_COMMAND"
        exit 2
    }
    if {[catch {plots::main {*}$argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
