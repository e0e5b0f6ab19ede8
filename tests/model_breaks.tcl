# usage: tclsh tests/model_breaks.tcl MODEL FOLDER
# Writes deliberately broken copies of the model into FOLDER, one a case, and prints a line
# "name message" for each, the message being what the testbench must stop with. Every break
# must match the model exactly once, so a change to the model cannot leave a copy unbroken.

set breaks {
    no_cm_trigger {
        {cm_count = outside && armed ? cm_count + 1 : 0;} {cm_count = 0;}
    } {FAIL cm_fire}
    no_differential {
        {differential = outp - outn > v_restore_v || outn - outp > v_restore_v;} {differential = 0;}
    } {FAIL overload_fire}
    no_rails {
        {near_rail = outp < v_rail_low_v || outn < v_rail_low_v || outp > vdd_now - v_rail_high_v || outn > vdd_now - v_rail_high_v;}
        {near_rail = 0;}
    } {FAIL rail_low_fire}
    no_lockout {
        {if (inside_count >= arm_steps) armed = 1;} {armed = 1;}
    } {FAIL lockout}
    unknown_rst {
        "    armed = 0;\n    rst = 1;\n  endtask" "    armed = 0;\n    rst = 1'bx;\n  endtask"
        { || $isunknown(rst))} {)}
    } {tb_channel: output is not a number or unknown}
}

lassign $argv model folder
set channel [open $model r]
set text [read $channel]
close $channel

foreach {name edits message} $breaks {
    set copy $text
    foreach {old new} $edits {
        set old [subst -nocommands -novariables $old]
        set new [subst -nocommands -novariables $new]
        set first [string first $old $copy]
        if {$first < 0 || [string first $old $copy [expr {$first + 1}]] >= 0} {
            puts stderr "model_breaks: $name does not match the model exactly once: $old"
            exit 1
        }
        set copy [string replace $copy $first [expr {$first + [string length $old] - 1}] $new]
    }
    set channel [open [file join $folder $name.sv] w]
    puts -nonewline $channel "// deliberate test break ($name) of the model, written by tests/model_breaks.tcl\n$copy"
    close $channel
    puts "$name $message"
}
