source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    namespace export *
    variable boltzmann 1.380649e-23

    # every name the model's parameter file must hold, in the order written
    variable parameters {
        vdd_v vocm_v cin_f cf_f cp_f cgd_f a0 gm_s cout_f cload_f r_gate_ohm
        r_electrode_ohm c_electrode_f vout_min_v vout_max_v vn_white_v vn_flicker_v
        supply_low_v trip_own_low_v supply_high_v trip_own_high_v well_min_v well_max_v
        v_poweron_v t_poweron_s t_hold_s v_window_high_v v_window_low_v t_cm_filter_s t_arm_s
        v_restore_v t_restore_s v_rail_high_v v_rail_low_v seed
    }

    # the reset block bench's figures, each with the parameter it gives and the factor to SI
    variable reset_figures {
        t_release_ms t_poweron_s 1e-3
        hold_ms t_hold_s 1e-3
        window_high_mv v_window_high_v 1e-3
        window_low_mv v_window_low_v 1e-3
        cm_filter_ms t_cm_filter_s 1e-3
        arm_ms t_arm_s 1e-3
        restore_threshold_mv v_restore_v 1e-3
        restore_filter_ms t_restore_s 1e-3
        rail_high_mv v_rail_high_v 1e-3
        rail_low_mv v_rail_low_v 1e-3
    }
}

proc model::pi {} {
    expr {acos(-1)}
}

proc model::number {name value} {
    if {![measure::finite $value] || abs($value) > 1e300} {
        error "$name is not a number: '$value'"
    }
    return $value
}

proc model::positive {name value} {
    number $name $value
    if {$value <= 0} {
        error "$name is not positive: $value"
    }
    return $value
}

proc model::complex {name re im} {
    list [number ${name}_re $re] [number ${name}_im $im]
}

proc model::checked {name value} {
    if {[llength $value] != 2} {
        error "$name is not a complex number: '$value'"
    }
    complex $name {*}$value
}

# simulator output

# lines of the form "name = value", as the decks echo them
proc model::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) =(.*)$} [string trimright $line] -> name value]} {
            dict set result $name [string trim $value]
        }
    }
    return $result
}

proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name in the simulator's output"
    }
    number $name [dict get $figures $name]
}

# a failed operating point turns into a transient one, which can leave the reset latch or the loop in a false state
proc model::simulator_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|\merror:|aborted|timestep too small|transient op started|not available|no such|singular} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# capacitance and admittance from ac currents

# C = Im(I/V)/(2 pi f), I flowing through the capacitor from the driven side
proc model::capacitance {current voltage frequency {name capacitance}} {
    positive frequency $frequency
    lassign [measure::cdiv [checked current $current] [checked voltage $voltage]] re im
    positive $name [expr {$im/(2*[pi]*$frequency)}]
}

# a parallel R and C from the current it draws, for the electrode
proc model::parallel_rc {current voltage frequency} {
    positive frequency $frequency
    lassign [measure::cdiv [checked current $current] [checked voltage $voltage]] re im
    list [positive resistance [expr {1.0/[positive conductance $re]}]] \
        [positive capacitance [expr {$im/(2*[pi]*$frequency)}]]
}

# inverter

# |vout/vgate|, which must invert
proc model::open_loop_gain {gate output} {
    set gain [measure::cdiv [checked output $output] [checked gate $gate]]
    if {[lindex $gain 0] >= 0} {
        error [format "the inverter does not invert: gain %.4g%+.4gj" {*}$gain]
    }
    measure::cabs $gain
}

# output shorted: the current into the output pin rises with the gate
proc model::transconductance {gate output_current} {
    positive transconductance [lindex [measure::cdiv [checked current $output_current] [checked gate $gate]] 0]
}

# Cp and Cgd from two runs at one frequency: with the output at ac ground the gate pin draws
# j w (Cp + Cgd) vg, and with the gate at ac ground and the output driven it draws -j w Cgd vo
proc model::gate_capacitances {gate gate_current output gate_current_driven frequency} {
    set total [capacitance $gate_current $gate $frequency "gate capacitance"]
    lassign $gate_current_driven re im
    set cgd [capacitance [list [expr {-$re}] [expr {-$im}]] $output $frequency cgd]
    set cp [expr {$total - $cgd}]
    list [positive cp $cp] $cgd
}

# with the gate at ac ground the output pin draws gds + j w (Cout + Cgd)
proc model::output_capacitance {output output_current cgd frequency} {
    set whole [capacitance $output_current $output $frequency "output pin capacitance"]
    positive cout [expr {$whole - $cgd}]
}

# swing: of two inverters, the higher lowest output and the lower highest output
proc model::swing {lowest highest} {
    if {[llength $lowest] < 1 || [llength $lowest] != [llength $highest]} {
        error "swing needs the lowest and highest output of each inverter"
    }
    set low {}
    set high {}
    foreach minimum $lowest maximum $highest {
        number lowest $minimum
        number highest $maximum
        if {$minimum >= $maximum} {
            error "lowest output $minimum is not below highest $maximum"
        }
        if {$low eq "" || $minimum > $low} {
            set low $minimum
        }
        if {$high eq "" || $maximum < $high} {
            set high $maximum
        }
    }
    list $low $high
}

# noise

# a density record fitted as S(f) = W + F/f: W by a fit weighted by 1/S over the points from
# white_from up, and F so that the fit carries the record's power over the band, because the
# kit's flicker does not fall exactly as 1/f and the band power is what the channel is held to
proc model::noise_fit {frequencies densities low high white_from} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise record needs two or more points with a density each"
    }
    set last 0
    foreach frequency $frequencies density $densities {
        positive frequency $frequency
        positive density $density
        if {$frequency <= $last} {
            error "noise record frequencies do not rise at $frequency"
        }
        set last $frequency
    }

    # white level
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set sa 0.0
    set sb 0.0
    set count 0
    foreach frequency $frequencies density $densities {
        if {$frequency < $white_from} continue
        set power [expr {$density*$density}]
        set a [expr {1.0/$power}]
        set b [expr {1.0/($frequency*$power)}]
        set saa [expr {$saa + $a*$a}]
        set sab [expr {$sab + $a*$b}]
        set sbb [expr {$sbb + $b*$b}]
        set sa [expr {$sa + $a}]
        set sb [expr {$sb + $b}]
        incr count
    }
    if {$count < 2} {
        error "fewer than two noise points from $white_from Hz up"
    }
    set determinant [expr {$saa*$sbb - $sab*$sab}]
    if {$determinant <= 0} {
        error "noise points from $white_from Hz up do not fix a white level"
    }
    set white [expr {($sa*$sbb - $sb*$sab)/$determinant}]
    positive "white noise power" $white

    # band power, trapezoids of S f over ln f
    set power 0.0
    set first {}
    set previous {}
    foreach frequency $frequencies density $densities {
        if {$frequency < $low*(1 - 1e-6) || $frequency > $high*(1 + 1e-6)} continue
        set here [expr {$density*$density*$frequency}]
        if {$previous ne ""} {
            lassign $previous last_frequency last_here
            set power [expr {$power + 0.5*($here + $last_here)*log($frequency/$last_frequency)}]
        } else {
            set first $frequency
        }
        set previous [list $frequency $here]
    }
    if {$first eq "" || $first > $low*1.01 || [lindex $previous 0] < $high*0.95} {
        error "noise record does not cover $low to $high Hz"
    }
    set top [lindex $previous 0]
    set flicker [expr {($power - $white*($top - $first))/log($top/$first)}]
    if {$flicker < 0} {
        error "white level above the band's noise power"
    }
    list $white $flicker
}

# densities at the channel input: the gate noise scaled by the capacitive divider at the gate,
# and each half's gate path as 4kT/R through Cin, which falls as 1/f^2 and is carried by the
# flicker term with the same power over the band
proc model::input_noise {white flicker cin cf cgd cp resistances kelvin low high} {
    variable boltzmann
    foreach name {cin cf cp kelvin low high} {
        positive $name [set $name]
    }
    number cgd $cgd
    if {![llength $resistances]} {
        error "no gate path resistance"
    }
    set conductance 0.0
    foreach resistance $resistances {
        set conductance [expr {$conductance + 1.0/[positive "gate path" $resistance]}]
    }
    set factor [expr {($cin + $cf + $cgd + $cp)/$cin}]
    set path [expr {4*$boltzmann*$kelvin*$conductance/pow(2*[pi]*$cin, 2)}]
    set path_flicker [expr {$path*(1.0/$low - 1.0/$high)/log($high/$low)}]
    list [expr {$factor*sqrt([positive "white power" $white])}] \
        [expr {sqrt($factor*$factor*[number "flicker power" $flicker] + $path_flicker)}]
}

# the lower of the halves' gate paths, which sets the high-pass corner
proc model::gate_path {resistances} {
    if {![llength $resistances]} {
        error "no gate path resistance"
    }
    set lowest {}
    foreach resistance $resistances {
        positive "gate path" $resistance
        if {$lowest eq "" || $resistance < $lowest} {
            set lowest $resistance
        }
    }
    return $lowest
}

# reset block

# every figure of the reset block bench, each positive; all that are missing are named at once
proc model::reset_parameters {figures} {
    variable reset_figures
    set missing {}
    foreach {figure parameter factor} $reset_figures {
        if {![dict exists $figures $figure]} {
            lappend missing $figure
        }
    }
    if {[llength $missing]} {
        error "the reset block bench printed no [join $missing {, }]"
    }
    set result [dict create]
    foreach {figure parameter factor} $reset_figures {
        dict set result $parameter [expr {$factor*[positive $figure [dict get $figures $figure]]}]
    }
    return $result
}

# The model starts its power-on hold when the supply reaches the power-on level. On a ramp
# from 0 to supply over ramp seconds that released at release seconds, the hold therefore
# began at release - hold, where the ramp stood at the level.
proc model::poweron_level {release hold ramp supply} {
    foreach name {release hold ramp supply} {
        positive $name [set $name]
    }
    set start [expr {$release - $hold}]
    if {$start <= 0 || $start >= $ramp} {
        error [format "the slow ramp released at %.4g ms, so a hold of %.4g ms began outside its %.4g ms ramp" \
            [expr {1e3*$release}] [expr {1e3*$hold}] [expr {1e3*$ramp}]]
    }
    expr {$supply*$start/$ramp}
}

# wells

# The wells' reach as the lowest and highest shift of the trip point from the inverters' own.
# Each end is a pair of trip points, the dda driven once and twice as far, which must agree
# within 2 mV to show that the end was reached.
proc model::well_reach {one other own} {
    number own $own
    set ends {}
    foreach end [list $one $other] {
        if {[llength $end] != 2} {
            error "each end of the wells' range needs two trip points, not '$end'"
        }
        lassign $end first second
        number "trip point" $first
        number "trip point" $second
        if {abs($second - $first) > 2e-3} {
            error [format "the trip point moved by %.2f mV between the two drives, so the dda is not at the end of its range" \
                [expr {1e3*abs($second - $first)}]]
        }
        lappend ends $second
    }
    lassign $ends one other
    if {abs($one - $other) < 1e-3} {
        error "the trip point moves by less than 1 mV across the wells' range"
    }
    list [expr {min($one, $other) - $own}] [expr {max($one, $other) - $own}]
}

# gain

proc model::db {ratio} {
    expr {20.0*log10([positive ratio $ratio])}
}

proc model::gain_error {model channel} {
    expr {abs([number "model gain" $model] - [number "channel gain" $channel])}
}

# the probe prints exactly one gain line
proc model::probe_gain {text} {
    set lines [regexp -all -inline -line {^model_gain_db = .*$} $text]
    if {[llength $lines] != 1} {
        error "expected one model_gain_db line from the gain probe, found [llength $lines]"
    }
    regexp {^model_gain_db = (.*)$} [lindex $lines 0] -> value
    number model_gain_db [string trim $value]
}

# parameter file

proc model::parameter_text {values} {
    variable parameters
    set text ""
    foreach name $parameters {
        if {![dict exists $values $name]} {
            error "no value for parameter $name"
        }
        set value [number $name [dict get $values $name]]
        if {$name eq "seed"} {
            if {![string is integer -strict $value]} {
                error "seed is not an integer: $value"
            }
            append text "$name = $value\n"
        } else {
            append text [format "%s = %.8g\n" $name $value]
        }
    }
    return $text
}

# netlist lines

# the lines of one instance each in a subcircuit, continuation lines joined
proc model::instance_lines {text subcircuit names} {
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    set found [dict create]
    foreach line $lines {
        set words [split [regsub -all {\s+} $line " "] " "]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $subcircuit]}]
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            set instance [string tolower [lindex $words 0]]
            if {$instance in [string tolower $names]} {
                if {[dict exists $found $instance]} {
                    error "$instance appears twice in $subcircuit"
                }
                dict set found $instance $line
            }
        }
    }
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "no $name in subcircuit $subcircuit"
        }
        lappend result [dict get $found $key]
    }
    return $result
}

proc model::subcircuits {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}
