#!/usr/bin/env tclsh
# usage: tclsh tools/model_bench.tcl, from the project's root under signoff
# JULVANE_MODEL_DIR names the folder of julvane_channel.sv and gain_probe.sv (default model)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_fit.tcl]

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc read_text {path} {
    measure::text $path "cannot read"
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a copy of the deck in the run folder: core.spice becomes the corner's header and the cells,
# a bare file name is one this script wrote in the run folder, and other paths are taken from
# the deck's own folder. A block bench, which includes nothing and names its cells, gets the
# header and the cells after its title line.
proc prepare_deck {deck name} {
    global root run header netlist
    set folder [file dirname $deck]
    set lines {}
    set cells 0
    foreach line [split [read_text $deck] \n] {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            lappend lines $line
            continue
        }
        if {[string match */spice/core.spice $path] || $path eq "spice/core.spice"} {
            lappend lines ".include $header" ".include $netlist"
            set cells 1
        } elseif {[string match */spice/channel.spice $path]} {
            set wanted [model::subcircuits [read_text [file join $root spice channel.spice]]]
            set have [model::subcircuits [read_text $netlist]]
            set shared {}
            foreach cell $wanted {
                if {$cell in $have} {
                    lappend shared $cell
                }
            }
            if {![llength $shared]} {
                lappend lines ".include [file join $root spice channel.spice]"
            } elseif {[llength $shared] != [llength $wanted]} {
                error "the netlist holds $shared but not the rest of spice/channel.spice"
            }
        } elseif {[file dirname $path] eq "."} {
            lappend lines ".include [file join $run $path]"
        } else {
            lappend lines ".include [file normalize [file join $folder $path]]"
        }
    }
    if {!$cells} {
        set lines [linsert $lines 1 ".include $header" ".include $netlist"]
    }
    set copy [file join $run $name.sp]
    write_text $copy [join $lines \n]
    return $copy
}

# one ngspice run; any error line or a non-zero exit voids the corner
proc run_deck {deck name} {
    global run
    set copy [prepare_deck $deck $name]
    set log [file join $run $name.log]
    set status [catch {exec ngspice -b $copy >& $log} message]
    set text [read_text $log]
    if {$status} {
        error "$name: ngspice failed ($message), see $log"
    }
    set errors [model::simulator_errors $text]
    if {[llength $errors]} {
        error "$name: [lindex $errors 0], see $log"
    }
    return $text
}

# a run and the figures it must print
proc simulate {deck name names} {
    set figures [model::figures [run_deck $deck $name]]
    set result [dict create]
    foreach figure $names {
        dict set result $figure [model::figure $figures $figure]
    }
    return $result
}

proc complex {figures prefix} {
    model::complex $prefix [dict get $figures ${prefix}_re] [dict get $figures ${prefix}_im]
}

proc main {} {
    global root run header netlist env

    set corner [environment SIGNOFF_CORNER]
    set vdd [model::positive SIGNOFF_VDD [environment SIGNOFF_VDD]]
    set kelvin [expr {[model::number SIGNOFF_TEMP [environment SIGNOFF_TEMP]] + 273.15}]
    set run [file normalize [environment SIGNOFF_DIR]]
    set header [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set seed 1
    if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
        set seed $env(SIGNOFF_SEED)
    }
    set models [file join $root model]
    if {[info exists env(JULVANE_MODEL_DIR)] && $env(JULVANE_MODEL_DIR) ne ""} {
        set models [file normalize $env(JULVANE_MODEL_DIR)]
    }
    set benches [file join $root benches model]
    cd $run

    # frontend capacitors, the netlist's own lines
    lassign [model::instance_lines [read_text [file join $root spice channel.spice]] frontend {xcina xcfa}] \
        cin_line cf_line
    write_text [file join $run frontend_capacitors.spice] [join [list \
        ".subckt input_capacitor [lrange $cin_line 1 2]" $cin_line ".ends" \
        ".subckt feedback_capacitor [lrange $cf_line 1 2]" $cf_line ".ends" ""] \n]
    set figures [simulate [file join $benches capacitors.sp] capacitors \
        {frequency_hz cin_i_re cin_i_im cf_i_re cf_i_im electrode_i_re electrode_i_im}]
    set frequency [dict get $figures frequency_hz]
    set cin [model::capacitance [complex $figures cin_i] {1 0} $frequency cin]
    set cf [model::capacitance [complex $figures cf_i] {1 0} $frequency cf]
    lassign [model::parallel_rc [complex $figures electrode_i] {1 0} $frequency] r_electrode c_electrode

    # inverters at their trip points
    set figures [simulate [file join $benches ota.sp] ota {
        capacitance_frequency_hz gate_a_v gate_b_v out_a_v out_b_v vmid_v
        open_gate_re open_gate_im open_out_re open_out_im
        short_gate_re short_gate_im short_gate_i_re short_gate_i_im short_out_i_re short_out_i_im
        drive_out_re drive_out_im drive_gate_i_re drive_gate_i_im drive_out_i_re drive_out_i_im
    }]
    set frequency [dict get $figures capacitance_frequency_hz]
    set vocm [expr {([dict get $figures out_a_v] + [dict get $figures out_b_v])/2}]
    set a0 [model::open_loop_gain [complex $figures open_gate] [complex $figures open_out]]
    set gm [model::transconductance [complex $figures short_gate] [complex $figures short_out_i]]
    lassign [model::gate_capacitances [complex $figures short_gate] [complex $figures short_gate_i] \
        [complex $figures drive_out] [complex $figures drive_gate_i] $frequency] cp cgd
    set cout [model::output_capacitance [complex $figures drive_out] [complex $figures drive_out_i] \
        $cgd $frequency]
    set table [measure::read_table [file join $run ota_noise.txt]]
    lassign [model::noise_fit [measure::column $table frequency] [measure::column $table inoise_spectrum] \
        1 200 1000] white_power flicker_power

    # swing, and the inverters' own trip point at both supply ends
    set figures [simulate [file join $benches transfer.sp] transfer {
        out_a_min_v out_a_max_v out_b_min_v out_b_max_v
        own_supply_low_v own_trip_low_v own_supply_high_v own_trip_high_v
    }]
    lassign [model::swing [list [dict get $figures out_a_min_v] [dict get $figures out_b_min_v]] \
        [list [dict get $figures out_a_max_v] [dict get $figures out_b_max_v]]] vout_min vout_max
    foreach name {own_supply_low_v own_trip_low_v own_supply_high_v own_trip_high_v} {
        set $name [model::positive $name [dict get $figures $name]]
    }

    # the wells' reach of the trip point at the corner's supply
    set figures [simulate [file join $benches dda.sp] dda \
        {own_trip_v trip_up_v trip_up_twice_v trip_down_v trip_down_twice_v}]
    lassign [model::well_reach \
        [list [dict get $figures trip_up_v] [dict get $figures trip_up_twice_v]] \
        [list [dict get $figures trip_down_v] [dict get $figures trip_down_twice_v]] \
        [dict get $figures own_trip_v]] well_min well_max

    set figures [simulate [file join $benches gatepath.sp] gatepath {r_gate_a_ohm r_gate_b_ohm}]
    set paths [list [dict get $figures r_gate_a_ohm] [dict get $figures r_gate_b_ohm]]
    set r_gate [model::gate_path $paths]
    lassign [model::input_noise $white_power $flicker_power $cin $cf $cgd $cp $paths $kelvin 1 200] \
        vn_white vn_flicker

    # thresholds and times from the reset block's own bench
    set reset [model::reset_parameters [model::figures [run_deck [file join $root benches blocks reset.sp] reset]]]

    # power-on level, from a ramp slow against the power-on hold
    set figures [simulate [file join $benches poweron.sp] poweron \
        {ramp_s supply_v release_s rst_before_ratio rst_end_ratio}]
    if {[dict get $figures rst_before_ratio] < 0.5 || [dict get $figures rst_end_ratio] > 0.5} {
        error "poweron: rst is not high before the release and low at the end"
    }
    set poweron [model::poweron_level [dict get $figures release_s] [dict get $reset t_poweron_s] \
        [dict get $figures ramp_s] [dict get $figures supply_v]]

    # the channel, as the ac bench drives it
    set figures [simulate [file join $benches channel.sp] channel {rst_op_mv cload_f gain_re gain_im}]
    if {[dict get $figures rst_op_mv] > 10} {
        error "channel: rst sits at [dict get $figures rst_op_mv] mV at the operating point, so the run is void"
    }
    set cload [model::positive cload_f [dict get $figures cload_f]]
    set channel_gain [model::db [measure::cabs [complex $figures gain]]]

    set values [dict merge [dict create vdd_v $vdd vocm_v $vocm cin_f $cin cf_f $cf cp_f $cp cgd_f $cgd \
        a0 $a0 gm_s $gm cout_f $cout cload_f $cload r_gate_ohm $r_gate r_electrode_ohm $r_electrode \
        c_electrode_f $c_electrode vout_min_v $vout_min vout_max_v $vout_max vn_white_v $vn_white \
        vn_flicker_v $vn_flicker supply_low_v $own_supply_low_v trip_own_low_v $own_trip_low_v \
        supply_high_v $own_supply_high_v trip_own_high_v $own_trip_high_v well_min_v $well_min \
        well_max_v $well_max v_poweron_v $poweron seed $seed] $reset]
    set params [file join $run model.params]
    write_text $params "# julvane channel model parameters at $corner, written by tools/model_bench.tcl\n[model::parameter_text $values]"

    # the gain probe reads the gain with no noise
    set quiet [file join $run quiet.params]
    write_text $quiet "# the same with no noise, for the gain probe\n[model::parameter_text \
        [dict replace $values vn_white_v 0 vn_flicker_v 0]]"

    # the model's own gain probe
    foreach file {julvane_channel.sv gain_probe.sv} {
        if {![file readable [file join $models $file]]} {
            error "no $file in $models"
        }
    }
    set image [file join $run gain.vvp]
    set log [file join $run gain_probe.log]
    if {[catch {exec iverilog -g2012 -o $image [file join $models julvane_channel.sv] \
            [file join $models gain_probe.sv] >& $log} message]} {
        error "iverilog failed ($message), see $log"
    }
    if {[catch {exec vvp -n $image +params=$quiet >& $log} message]} {
        set first [lindex [split [string trim [read_text $log]] \n] 0]
        error "gain probe failed ($message): $first, see $log"
    }
    set model_gain [model::probe_gain [read_text $log]]

    puts [format "gain_error_db = %.4f" [model::gain_error $model_gain $channel_gain]]
    puts [format "model_gain_db = %.4f" $model_gain]
    puts [format "channel_gain_db = %.4f" $channel_gain]
    puts [format "a0_db = %.3f" [model::db $a0]]
    puts [format "gm_us = %.4g" [expr {1e6*$gm}]]
    puts [format "cin_pf = %.5g" [expr {1e12*$cin}]]
    puts [format "cf_pf = %.5g" [expr {1e12*$cf}]]
    puts [format "cp_ff = %.5g" [expr {1e15*$cp}]]
    puts [format "cgd_ff = %.4g" [expr {1e15*$cgd}]]
    puts [format "cout_ff = %.4g" [expr {1e15*$cout}]]
    puts [format "r_gate_ohm = %.4g" $r_gate]
    puts [format "vocm_mv = %.2f" [expr {1e3*$vocm}]]
    puts [format "vout_min_mv = %.4g" [expr {1e3*$vout_min}]]
    puts [format "vout_max_mv = %.5g" [expr {1e3*$vout_max}]]
    puts [format "vn_white_nv = %.4g" [expr {1e9*$vn_white}]]
    puts [format "vn_flicker_nv = %.4g" [expr {1e9*$vn_flicker}]]
    puts [format "trip_own_low_mv = %.2f" [expr {1e3*$own_trip_low_v}]]
    puts [format "trip_own_high_mv = %.2f" [expr {1e3*$own_trip_high_v}]]
    puts [format "well_min_mv = %.2f" [expr {1e3*$well_min}]]
    puts [format "well_max_mv = %.2f" [expr {1e3*$well_max}]]
    puts [format "poweron_level_mv = %.1f" [expr {1e3*$poweron}]]
    foreach {figure parameter factor} $model::reset_figures {
        puts [format "%s = %.4g" $figure [expr {[dict get $reset $parameter]/$factor}]]
    }
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
