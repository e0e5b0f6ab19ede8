source [file join [file dirname [info script]] measure.tcl]

namespace eval wellcheck {}

proc wellcheck::value {text} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?(t|g|meg|k|m|u|n|p|f)?$}
    if {![regexp -nocase $pattern $text -> mantissa exponent suffix]} {
        return ""
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    expr {double("$mantissa$exponent") * $scale}
}

# Magic's extraction puts a floating well on a node of its own, with Rfloat of 1e15 ohm to ground.
proc wellcheck::floating {name ends value} {
    expr {[string match -nocase rfloat* $name] || ("0" in $ends && $value == 1e15)}
}

# returns the node count, or an error naming every floating well
proc wellcheck::check {path} {
    set lines [measure::lines $path "no readable netlist at"]

    # continuation lines joined to their card
    set cards {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path:$number: continuation with no card"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    set nodes [dict create]
    set floating {}
    set open 0
    set closed 0
    foreach card $cards {
        lassign $card number line
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        switch -glob -nocase -- $name {
            .subckt {
                if {$open || [llength $fields] < 2} {
                    error "$path:$number: unexpected .subckt"
                }
                set open 1
                foreach node [lrange $fields 2 end] {
                    dict set nodes $node 1
                }
            }
            .ends {
                if {!$open || $closed} {
                    error "$path:$number: .ends outside a subcircuit"
                }
                set closed 1
            }
            [rc]* {
                if {!$open || $closed || [llength $fields] < 4} {
                    error "$path:$number: not an element: $line"
                }
                set ends [lrange $fields 1 2]
                set value [value [lindex $fields 3]]
                if {$value eq ""} {
                    error "$path:$number: value is not a number: $line"
                }
                foreach node $ends {
                    dict set nodes $node 1
                }
                if {[string match -nocase r* $name] && [floating $name $ends $value]} {
                    set node [lindex [lsearch -inline -exact -not -all $ends 0] 0]
                    lappend floating "$node ($name to ground)"
                }
            }
            x* {
                set terminals [lsearch -all -inline -not -glob [lrange $fields 1 end] *=*]
                if {!$open || $closed || [llength $terminals] < 2} {
                    error "$path:$number: not an instance: $line"
                }
                foreach node [lrange $terminals 0 end-1] {
                    dict set nodes $node 1
                }
            }
            default {
                error "$path:$number: unparsed line: $line"
            }
        }
    }
    if {!$closed} {
        error "no complete subcircuit in $path"
    }
    if {[llength $floating]} {
        error "floating well in $path: [join $floating {, }]"
    }
    dict size $nodes
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: wellcheck.tcl NETLIST"
        exit 2
    }
    set path [lindex $argv 0]
    if {[catch {wellcheck::check $path} result]} {
        puts stderr "wellcheck: $result"
        exit 1
    }
    puts "wellcheck: $result nodes in $path, every well tied"
}
