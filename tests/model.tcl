# model bench figures, sourced by all.tcl

source [file join $root tools model_fit.tcl]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# j w C v as {re im}
proc capacitor_current {capacitance voltage frequency} {
    set omega [expr {2*acos(-1)*$frequency}]
    measure::cmul [list 0.0 [expr {$omega*$capacitance}]] $voltage
}

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc full_parameters {} {
    set values [dict create]
    foreach name $model::parameters {
        dict set values $name 1.5e-12
    }
    dict set values seed 7
    return $values
}

# capacitance and admittance

test model-capacitance-known {22 pF at 40 Hz, with the drive at a phase} -body {
    set voltage {0.3 0.4}
    near [model::capacitance [capacitor_current 22e-12 $voltage 40] $voltage 40] 22e-12
} -result 1

test model-capacitance-frequency {the same current read at twice the frequency is half the capacitance} -body {
    near [model::capacitance [capacitor_current 2e-12 {1 0} 40] {1 0} 80] 1e-12
} -result 1

test model-capacitance-swapped {a current of the wrong sign fails} -body {
    lassign [capacitor_current 22e-12 {1 0} 40] re im
    model::capacitance [list [expr {-$re}] [expr {-$im}]] {1 0} 40
} -returnCodes error -match glob -result {*not positive*}

test model-capacitance-garbled {a current that is no number fails} -body {
    model::capacitance {0 nan} {1 0} 40
} -returnCodes error -match glob -result {*not a number*}

test model-electrode-known {1 Mohm in parallel with 4.7 nF} -body {
    set current [capacitor_current 4.7e-9 {1 0} 40]
    lset current 0 1e-6
    lassign [model::parallel_rc $current {1 0} 40] resistance capacitance
    list [near $resistance 1e6] [near $capacitance 4.7e-9]
} -result {1 1}

# inverter

test model-open-loop-known {an output 101.5 times the gate, inverted, reads 101.5} -body {
    near [model::open_loop_gain {0.5 0} {-50.75 0.07}] [expr {hypot(50.75, 0.07)/0.5}]
} -result 1

test model-open-loop-not-inverting {an output in phase with the gate fails} -body {
    model::open_loop_gain {0.5 0} {50.75 0.07}
} -returnCodes error -match glob -result {*does not invert*}

test model-transconductance-known {45.9 uS from the output short current} -body {
    near [model::transconductance {0.5 0} {2.295e-5 -5e-11}] 4.59e-5
} -result 1

test model-transconductance-swapped {a short current falling with the gate fails} -body {
    model::transconductance {0.5 0} {-2.295e-5 0}
} -returnCodes error -match glob -result {*not positive*}

test model-gate-capacitances-known {Cp 2 pF and Cgd 50 fF from the shorted and the driven run} -body {
    set shorted [capacitor_current 2.05e-12 {0.5 0} 1000]
    lassign [capacitor_current 50e-15 {0.5 0} 1000] re im
    lassign [model::gate_capacitances {0.5 0} $shorted {0.5 0} [list [expr {-$re}] [expr {-$im}]] 1000] cp cgd
    list [near $cp 2e-12] [near $cgd 50e-15]
} -result {1 1}

test model-gate-capacitances-swapped {a gate current in phase with the driven output fails} -body {
    model::gate_capacitances {0.5 0} [capacitor_current 2.05e-12 {0.5 0} 1000] \
        {0.5 0} [capacitor_current 50e-15 {0.5 0} 1000] 1000
} -returnCodes error -match glob -result {*not positive*}

test model-gate-capacitances-exceeds {a Cgd above the whole gate capacitance fails} -body {
    lassign [capacitor_current 3e-12 {0.5 0} 1000] re im
    model::gate_capacitances {0.5 0} [capacitor_current 2.05e-12 {0.5 0} 1000] \
        {0.5 0} [list [expr {-$re}] [expr {-$im}]] 1000
} -returnCodes error -match glob -result {cp is not positive*}

test model-output-capacitance-known {the output pin less Cgd} -body {
    set current [capacitor_current 556e-15 {0.5 0} 1000]
    lset current 0 [expr {0.5*4.5e-7}]
    near [model::output_capacitance {0.5 0} $current 50e-15 1000] 506e-15
} -result 1

# swing and gate path, worst of two in both orders

test model-swing-both-orders {the higher lowest and the lower highest output, in either order} -body {
    list [model::swing {0.01 0.02} {0.59 0.58}] [model::swing {0.02 0.01} {0.58 0.59}]
} -result {{0.02 0.58} {0.02 0.58}}

test model-swing-crossed {a lowest output above the highest fails} -body {
    model::swing {0.5 0.01} {0.4 0.59}
} -returnCodes error -match glob -result {*not below*}

test model-swing-missing {one inverter's limits alone fail} -body {
    model::swing {0.01 0.02} {0.59}
} -returnCodes error -match glob -result {*lowest and highest*}

test model-gate-path-both-orders {the lower path in either order} -body {
    list [model::gate_path {5.1e11 7e11}] [model::gate_path {7e11 5.1e11}]
} -result {5.1e11 5.1e11}

test model-gate-path-garbled {a path that is no number fails} -body {
    model::gate_path {5.1e11 {}}
} -returnCodes error -match glob -result {*not a number*}

# noise

proc noise_record {white flicker exponent} {
    set frequencies {}
    set densities {}
    for {set point 0} {$point <= 100} {incr point} {
        set frequency [expr {10**($point/20.0)}]
        lappend frequencies $frequency
        lappend densities [expr {sqrt($white + $flicker/pow($frequency, $exponent))}]
    }
    list $frequencies $densities
}

test model-noise-fit-known {white and 1/f parts come back} -body {
    set white [expr {25e-9**2}]
    set flicker [expr {700e-9**2}]
    lassign [model::noise_fit {*}[noise_record $white $flicker 1.0] 1 200 1000] fitted_white fitted_flicker
    list [near $fitted_white $white 0.01] [near $fitted_flicker $flicker 0.01]
} -result {1 1}

test model-noise-fit-band {a steeper flicker keeps its band power} -body {
    set white [expr {25e-9**2}]
    set flicker [expr {700e-9**2}]
    lassign [model::noise_fit {*}[noise_record $white $flicker 1.15] 1 200 1000] fitted_white fitted_flicker
    set top [expr {10**(46/20.0)}]
    set band [expr {$white*($top - 1) + $flicker*(1 - pow($top, -0.15))/0.15}]
    set fitted [expr {$fitted_white*($top - 1) + $fitted_flicker*log($top)}]
    list [near $fitted $band 0.01] [near $fitted_white $white 0.05]
} -result {1 1}

test model-noise-fit-descending {frequencies that fall fail} -body {
    lassign [noise_record 1e-16 1e-13 1.0] frequencies densities
    model::noise_fit [lreverse $frequencies] $densities 1 200 1000
} -returnCodes error -match glob -result {*do not rise*}

test model-noise-fit-short {a record that stops inside the band fails} -body {
    lassign [noise_record 1e-16 1e-13 1.0] frequencies densities
    model::noise_fit [lrange $frequencies 0 30] [lrange $densities 0 30] 1 200 10
} -returnCodes error -match glob -result {*does not cover*}

test model-noise-fit-garbled {a density that is no number fails} -body {
    lassign [noise_record 1e-16 1e-13 1.0] frequencies densities
    lset densities 5 nan
    model::noise_fit $frequencies $densities 1 200 1000
} -returnCodes error -match glob -result {*not a number*}

test model-input-noise-white {gate noise times (Cin+Cf+Cgd+Cp)/Cin} -body {
    lassign [model::input_noise 1e-16 0 22e-12 2e-12 0.05e-12 1.95e-12 {1e30 1e30} 300 1 200] white
    near $white [expr {1e-8*26.0/22.0}] 1e-9
} -result 1

test model-input-noise-gate-path {two 1e12 ohm paths through 22 pF give 1.3136 uVrms over 1 to 200 Hz} -body {
    lassign [model::input_noise 1e-30 0 22e-12 2e-12 0 1e-15 {1e12 1e12} 300 1 200] white flicker
    near [expr {$flicker*sqrt(log(200))}] 1.31359e-6 1e-4
} -result 1

test model-input-noise-no-path {no gate path resistance fails} -body {
    model::input_noise 1e-16 1e-13 22e-12 2e-12 0 1e-15 {} 300 1 200
} -returnCodes error -match glob -result {*no gate path*}

# gain and probe output

test model-gain-error-both-orders {the magnitude of the difference in either order} -body {
    list [format %.3f [model::gain_error 19.6 19.45]] [format %.3f [model::gain_error 19.45 19.6]]
} -result {0.150 0.150}

test model-gain-error-garbled {a gain that is no number fails} -body {
    model::gain_error nan 19.6
} -returnCodes error -match glob -result {*not a number*}

test model-probe-known {one gain line among the simulator's own} -body {
    model::probe_gain "model_gain_db = 19.570223\nmodel/gain_probe.sv:52: \$finish called at 0 (1s)\n"
} -result 19.570223

test model-probe-two {two gain lines fail} -body {
    model::probe_gain [case_text model_probe_two.log]
} -returnCodes error -match glob -result {*found 2*}

test model-probe-none {no gain line fails} -body {
    model::probe_gain "missing parameter\n"
} -returnCodes error -match glob -result {*found 0*}

test model-probe-nan {a gain of nan fails} -body {
    model::probe_gain "model_gain_db = nan\n"
} -returnCodes error -match glob -result {*not a number*}

# simulator output

test model-log-clean {a run with warnings only has no error, and its figures are read} -body {
    set text [case_text model_clean.log]
    list [model::simulator_errors $text] [model::figure [model::figures $text] gain_re]
} -result {{} 9.51836}

test model-log-error {a failed operating point is found} -body {
    llength [model::simulator_errors [case_text model_error.log]]
} -result 3

test model-log-empty-figure {a figure the failed run left empty fails} -body {
    model::figure [model::figures [case_text model_error.log]] r_gate_a_ohm
} -returnCodes error -match glob -result {*not a number*}

test model-log-missing-figure {a figure the run never printed fails} -body {
    model::figure [model::figures [case_text model_clean.log]] cin_i_re
} -returnCodes error -match glob -result {*no cin_i_re*}

# reset block and wells

test model-reset-known {the reset block bench's figures in SI, each to its parameter} -body {
    set values [model::reset_parameters [model::figures [case_text model_reset.log]]]
    list [near [dict get $values t_poweron_s] 1.9446e-3] [near [dict get $values t_hold_s] 0.412e-3] \
        [near [dict get $values v_window_high_v] 22.37e-3] [near [dict get $values v_window_low_v] 22.44e-3] \
        [near [dict get $values t_cm_filter_s] 21.3e-3] [near [dict get $values t_arm_s] 10.7e-3] \
        [near [dict get $values v_restore_v] 151.2e-3] [near [dict get $values t_restore_s] 2.05e-3] \
        [near [dict get $values v_rail_high_v] 98.6e-3] [near [dict get $values v_rail_low_v] 101.4e-3] \
        [dict size $values]
} -result {1 1 1 1 1 1 1 1 1 1 10}

test model-reset-missing {a bench that prints the older names fails, naming every figure it lacks} -body {
    model::reset_parameters [model::figures [case_text model_reset_partial.log]]
} -returnCodes error -result {the reset block bench printed no hold_ms, cm_filter_ms, arm_ms, restore_threshold_mv, restore_filter_ms, rail_high_mv, rail_low_mv}

test model-reset-garbled {a figure with its unit typed after it fails} -body {
    model::reset_parameters [model::figures [case_text model_reset_garbled.log]]
} -returnCodes error -match glob -result {hold_ms is not a number*}

test model-reset-negative {a negative window fails} -body {
    set figures [model::figures [case_text model_reset.log]]
    model::reset_parameters [dict replace $figures window_low_mv -22.44]
} -returnCodes error -match glob -result {window_low_mv is not positive*}

test model-poweron-known {a 10 ms ramp to 0.6 V that released at 7.9 ms after a 1.9 ms hold began at 0.36 V} -body {
    near [model::poweron_level 7.9e-3 1.9e-3 10e-3 0.6] 0.36
} -result 1

test model-poweron-hold-order {release and hold swapped leave the ramp and fail} -body {
    model::poweron_level 1.9e-3 7.9e-3 10e-3 0.6
} -returnCodes error -match glob -result {*began outside its 10 ms ramp}

test model-poweron-late {a hold that began after the ramp's end fails} -body {
    model::poweron_level 12.5e-3 2e-3 10e-3 0.6
} -returnCodes error -match glob -result {*began outside*}

test model-poweron-garbled {a release that is no number fails} -body {
    model::poweron_level {} 2e-3 10e-3 0.6
} -returnCodes error -match glob -result {release is not a number*}

test model-well-reach-both-orders {the lower end first, whichever end is given first} -body {
    set low {0.2453 0.2452}
    set high {0.3734 0.3735}
    set one [model::well_reach $low $high 0.2939]
    set other [model::well_reach $high $low 0.2939]
    list [expr {$one eq $other}] [format %.4f [lindex $one 0]] [format %.4f [lindex $one 1]]
} -result {1 -0.0487 0.0796}

test model-well-reach-not-at-end {an end that moves with the drive fails} -body {
    model::well_reach {0.2453 0.2403} {0.3734 0.3735} 0.2939
} -returnCodes error -match glob -result {*moved by 5.00 mV*not at the end*}

test model-well-reach-flat {ends that do not differ fail} -body {
    model::well_reach {0.30 0.30} {0.3004 0.3004} 0.30
} -returnCodes error -match glob -result {*less than 1 mV*}

test model-well-reach-missing {an end with one trip point fails} -body {
    model::well_reach {0.2453} {0.3734 0.3735} 0.2939
} -returnCodes error -match glob -result {*needs two trip points*}

test model-well-reach-garbled {a trip point that is no number fails} -body {
    model::well_reach {0.2453 nan} {0.3734 0.3735} 0.2939
} -returnCodes error -match glob -result {*not a number*}

# parameter file and netlist lines

test model-parameters-complete {every parameter is written, the seed as an integer} -body {
    set text [model::parameter_text [full_parameters]]
    list [llength [split [string trim $text] \n]] [regexp -line {^seed = 7$} $text] [regexp -line {^cf_f = 1.5e-12$} $text]
} -result {35 1 1}

test model-parameters-model {the parameter list is the one the model reads} -body {
    set channel [open [file join $root model julvane_channel.sv] r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -inline {\d+: return "(\w+)";} $text] {
        lappend names $name
    }
    expr {$names eq [list {*}$model::parameters]}
} -result 1

test model-parameters-missing {a parameter left out fails} -body {
    model::parameter_text [dict remove [full_parameters] vn_flicker_v]
} -returnCodes error -match glob -result {*vn_flicker_v*}

test model-parameters-nan {a parameter of nan fails} -body {
    model::parameter_text [dict replace [full_parameters] a0 -nan]
} -returnCodes error -match glob -result {*not a number*}

test model-frontend-lines {the frontend's own instance, continuation joined} -body {
    model::instance_lines [case_text model_frontend.spice] frontend {xcina}
} -result {{xcina ga inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=22 m=22}}

test model-frontend-missing {an instance the subcircuit lacks fails} -body {
    model::instance_lines [case_text model_frontend.spice] frontend {xcina xcfa}
} -returnCodes error -match glob -result {*no xcfa in subcircuit frontend*}

test model-frontend-project {the channel's own frontend holds both capacitors} -body {
    set channel [open [file join $root spice channel.spice] r]
    set text [read $channel]
    close $channel
    llength [model::instance_lines $text frontend {xcina xcfa}]
} -result 2
