# well check on extracted netlists, sourced by all.tcl

set wellcheck [file join $root tools wellcheck.tcl]

proc run_wellcheck {name} {
    global wellcheck cases
    exec tclsh $wellcheck [file join $cases $name] 2>@1
}

test wellcheck-clean {a netlist with every well tied passes with its node count} -body {
    run_wellcheck wellcheck_clean.spice
} -match glob -result {wellcheck: 8 nodes in *wellcheck_clean.spice, every well tied}

test wellcheck-floating {a well with only Rfloat to ground fails and is named} -body {
    run_wellcheck wellcheck_floating.spice
} -returnCodes error -match glob -result {*floating well in *: well_2_6_5_dw (Rfloat0 to ground)*}

test wellcheck-missing {a missing netlist fails} -body {
    run_wellcheck no_such_netlist.spice
} -returnCodes error -match glob -result {*no readable netlist at*}

test wellcheck-empty {an empty netlist fails} -body {
    run_wellcheck wellcheck_empty.spice
} -returnCodes error -match glob -result {*no complete subcircuit*}

test wellcheck-garbled {a value that is no number fails before any well is judged} -body {
    run_wellcheck wellcheck_garbled.spice
} -returnCodes error -match regexp -result {wellcheck: [^\n]*:4: value is not a number}

test wellcheck-values {values with and without suffixes} -body {
    lmap text {1e15 2.5k 13.5604f 4.7MEG .5} {wellcheck::value $text}
} -result {1000000000000000.0 2500.0 1.35604e-14 4700000.0 0.5}
