namespace eval measure {
    namespace export *
}

# text files

proc measure::text {path {missing "nothing to read at"}} {
    if {![file readable $path]} {
        error "$missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::lines {path {missing "nothing to read at"}} {
    split [text $path $missing] \n
}

# Tcl reads nan and inf as doubles
proc measure::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# wrdata tables

# a waveform needs two rows, a table of runs at least one
proc measure::read_table {path {least 2}} {
    set names {}
    set rows {}
    foreach line [lines $path "no table at"] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![llength $names]} {
            set names $line
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "$path: row of [llength $line] fields under [llength $names] names: $line"
        }
        foreach field $line {
            if {![finite $field]} {
                error "$path: not a finite number: $field"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < $least} {
        error "$path: fewer than $least rows"
    }
    return [list $names $rows]
}

proc measure::column {table name} {
    lassign $table names rows
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "no column $name among $names"
    }
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# complex numbers as {re im}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} {
        error "division by zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc measure::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc measure::cphase {a} {
    lassign $a re im
    expr {atan2($im, $re)*180.0/acos(-1)}
}

# loop gain by double injection: T = (Tv Ti - 1)/(Tv + Ti + 2) with
# Ti = ix/iy, the injected current's shares into the network (x) and the
# amplifier (y); written without dividing by iy, which is zero for a gate
proc measure::middlebrook {tv ix iy} {
    lassign [cmul $tv $ix] ar ai
    lassign [cmul $tv $iy] br bi
    lassign $iy yr yi
    lassign $ix xr xi
    cdiv [list [expr {$ar - $yr}] [expr {$ai - $yi}]] \
        [list [expr {$br + $xr + 2*$yr}] [expr {$bi + $xi + 2*$yi}]]
}

# phase margin of loop gains taken as -return/injection, so negative
# feedback reads near 0 degrees at low frequency; the phase is unwrapped
# from the lowest frequency on, never folded into +-180, and a band-pass
# loop gives the smaller margin of its two crossings
proc measure::phase_margin {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $gains] < 2} {
        error "loop gain needs two or more points"
    }
    set first [cphase [lindex $gains 0]]
    if {abs($first) >= 90} {
        error [format "low-frequency phase of %.1f degrees is not negative feedback" $first]
    }

    set phase $first
    set previous $first
    set last_frequency [lindex $frequencies 0]
    set last_magnitude [cabs [lindex $gains 0]]
    set last_phase $first
    set margin {}
    foreach frequency [lrange $frequencies 1 end] gain [lrange $gains 1 end] {
        set raw [cphase $gain]
        set step [expr {$raw - $previous}]
        set step [expr {$step - 360.0*round($step/360.0)}]
        set phase [expr {$phase + $step}]
        set previous $raw
        set magnitude [cabs $gain]
        if {($last_magnitude - 1)*($magnitude - 1) < 0 || ($magnitude == 1 && $last_magnitude != 1)} {
            # crossing by log interpolation between the two points
            set fraction [expr {log($last_magnitude)/(log($last_magnitude) - log($magnitude))}]
            set crossing [expr {$last_phase + $fraction*($phase - $last_phase)}]
            set here [expr {180.0 - abs($crossing)}]
            if {$margin eq "" || $here < $margin} {
                set margin $here
                set unity [expr {exp(log($last_frequency) + $fraction*(log($frequency) - log($last_frequency)))}]
            }
        }
        set last_frequency $frequency
        set last_magnitude $magnitude
        set last_phase $phase
    }
    if {$margin eq ""} {
        error "loop gain never crosses 0 dB"
    }
    list $margin $unity
}

# samples from start over window seconds, as a list of times and a list of values;
# fails unless the samples kept span the whole window
proc measure::window {times values start window} {
    set stop [expr {$start + $window}]
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time < $start - 1e-12 || $time > $stop + 1e-12} continue
        lappend kept_times $time
        lappend kept_values $value
    }
    set span [expr {[llength $kept_times] > 1 ? [lindex $kept_times end] - [lindex $kept_times 0] : 0.0}]
    if {$span < 0.999*$window} {
        error [format "record covers %.4g s of the %.4g s window" $span $window]
    }
    list $kept_times $kept_values
}

# tone amplitude by correlation over whole periods, trapezoid rule on the record as sampled
proc measure::tone {times values frequency start periods} {
    lassign [window $times $values $start [expr {double($periods)/$frequency}]] times values
    set omega [expr {2*acos(-1)*$frequency}]
    set re 0.0
    set im 0.0
    set span 0.0
    set last_time {}
    foreach time $times value $values {
        if {$last_time ne ""} {
            set dt [expr {$time - $last_time}]
            set re [expr {$re + 0.5*$dt*($last_value*cos($omega*$last_time) + $value*cos($omega*$time))}]
            set im [expr {$im + 0.5*$dt*($last_value*sin($omega*$last_time) + $value*sin($omega*$time))}]
            set span [expr {$span + $dt}]
        }
        set last_time $time
        set last_value $value
    }
    expr {2.0*hypot($re, $im)/$span}
}

# amplitudes of harmonics 1 to highest over whole periods, by a least-squares fit of a constant,
# a slope and the harmonics together, each sample weighted by its share of the window (trapezoid rule),
# so that a baseline still moving in the window does not leak into the harmonics
proc measure::harmonics {times values frequency start periods {highest 5}} {
    set window [expr {double($periods)/$frequency}]
    lassign [window $times $values $start $window] kept_times kept_values
    set omega [expr {2*acos(-1)*$frequency}]
    set size [expr {2 + 2*$highest}]
    set count [llength $kept_times]
    if {$count < 2*$size} {
        error "$count samples are too few for $size terms"
    }
    # normal equations: matrix as a flat list, row by row, and the right-hand side
    set matrix [lrepeat [expr {$size*$size}] 0.0]
    set right [lrepeat $size 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $kept_times $index]
        set before [expr {$index > 0 ? $time - [lindex $kept_times $index-1] : 0.0}]
        set after [expr {$index < $count - 1 ? [lindex $kept_times $index+1] - $time : 0.0}]
        set weight [expr {0.5*($before + $after)}]
        set basis [list 1.0 [expr {2.0*($time - $start)/$window - 1.0}]]
        for {set harmonic 1} {$harmonic <= $highest} {incr harmonic} {
            set phase [expr {$harmonic*$omega*($time - $start)}]
            lappend basis [expr {cos($phase)}] [expr {sin($phase)}]
        }
        set value [lindex $kept_values $index]
        for {set row 0} {$row < $size} {incr row} {
            set scaled [expr {$weight*[lindex $basis $row]}]
            lset right $row [expr {[lindex $right $row] + $scaled*$value}]
            for {set column $row} {$column < $size} {incr column} {
                set at [expr {$row*$size + $column}]
                lset matrix $at [expr {[lindex $matrix $at] + $scaled*[lindex $basis $column]}]
            }
        }
    }
    for {set row 1} {$row < $size} {incr row} {
        for {set column 0} {$column < $row} {incr column} {
            lset matrix [expr {$row*$size + $column}] [lindex $matrix [expr {$column*$size + $row}]]
        }
    }
    set terms [solve $matrix $right]
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $highest} {incr harmonic} {
        lappend amplitudes [expr {hypot([lindex $terms [expr {2*$harmonic}]], [lindex $terms [expr {2*$harmonic + 1}]])}]
    }
    return $amplitudes
}

# solution of a square system (flat row-major matrix, right-hand side) by elimination with partial pivoting
proc measure::solve {matrix right} {
    set size [llength $right]
    if {[llength $matrix] != $size*$size} {
        error "matrix is not $size by $size"
    }
    set largest 0.0
    foreach entry $matrix {
        set largest [expr {max($largest, abs($entry))}]
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix [expr {$row*$size + $pivot}]]) > abs([lindex $matrix [expr {$best*$size + $pivot}]])} {
                set best $row
            }
        }
        if {abs([lindex $matrix [expr {$best*$size + $pivot}]]) <= 1e-12*$largest} {
            error "singular system"
        }
        if {$best != $pivot} {
            for {set column 0} {$column < $size} {incr column} {
                set here [lindex $matrix [expr {$pivot*$size + $column}]]
                lset matrix [expr {$pivot*$size + $column}] [lindex $matrix [expr {$best*$size + $column}]]
                lset matrix [expr {$best*$size + $column}] $here
            }
            set here [lindex $right $pivot]
            lset right $pivot [lindex $right $best]
            lset right $best $here
        }
        set diagonal [lindex $matrix [expr {$pivot*$size + $pivot}]]
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {double([lindex $matrix [expr {$row*$size + $pivot}]])/$diagonal}]
            if {$factor == 0.0} continue
            for {set column $pivot} {$column < $size} {incr column} {
                set at [expr {$row*$size + $column}]
                lset matrix $at [expr {[lindex $matrix $at] - $factor*[lindex $matrix [expr {$pivot*$size + $column}]]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor*[lindex $right $pivot]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix [expr {$row*$size + $column}]]*[lindex $solution $column]}]
        }
        lset solution $row [expr {double($sum)/[lindex $matrix [expr {$row*$size + $row}]]}]
    }
    return $solution
}

# total harmonic distortion in percent of the fundamental, harmonics 2 to highest, from measure::harmonics
proc measure::thd {times values frequency start periods {highest 5}} {
    distortion [harmonics $times $values $frequency $start $periods $highest]
}

# distortion in percent of a list of amplitudes, the fundamental first and the harmonics after it
proc measure::distortion {amplitudes} {
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        error "no fundamental"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude*$amplitude}]
    }
    expr {100.0*sqrt($sum)/$fundamental}
}

# gain of a table of frequencies and gains at one of its frequencies, which must be there
proc measure::gain_at {frequencies gains frequency} {
    foreach here $frequencies gain $gains {
        if {abs($here - $frequency) <= 1e-9*$frequency} {
            if {!($gain > 0)} {
                error "gain of $gain at $frequency Hz"
            }
            return $gain
        }
    }
    error "no gain at $frequency Hz among $frequencies"
}

# distance between two gains in dB, either way round
proc measure::shift_db {gain reference} {
    if {!($gain > 0 && $reference > 0)} {
        error "gains of $gain and $reference"
    }
    expr {abs(20.0*log10(double($gain)/$reference))}
}

# rises of a line through half the supply after it was first released; samples before the supply
# first reaches 90% of its lowest value over the last nine tenths of the record are left out, since
# during the power-up ramp the line may lag half the supply and that is no release, while a supply
# that moves later (from 0.55 to 0.65 V) must not hide the release before it moves
proc measure::refires {times values supplies {from 0}} {
    if {![llength $supplies]} {
        error "empty record"
    }
    set after [expr {[lindex $times 0] + 0.1*([lindex $times end] - [lindex $times 0])}]
    set lowest {}
    foreach time $times supply $supplies {
        if {$time >= $after && ($lowest eq "" || $supply < $lowest)} {
            set lowest $supply
        }
    }
    set settled [expr {0.9*$lowest}]
    set ramped 0
    set released 0
    set count 0
    set last_high {}
    foreach time $times value $values supply $supplies {
        if {!$ramped && $supply < $settled} continue
        set ramped 1
        set high [expr {$value > 0.5*$supply}]
        if {$last_high ne ""} {
            if {$last_high && !$high} {
                set released 1
            } elseif {!$last_high && $high && $released && $time > $from} {
                incr count
            }
        }
        set last_high $high
    }
    if {!$released} {
        error "the line never falls through half the supply"
    }
    return $count
}

# time from the step until the outputs stay inside the linear range: each
# output margin from a rail and the difference under differential
proc measure::recovery {times outp outn supplies step {margin 0.1} {differential 0.05}} {
    set entered {}
    set seen 0
    foreach time $times p $outp n $outn supply $supplies {
        if {$time < $step} continue
        set seen 1
        set linear [expr {abs($p - $n) < $differential
            && min($p, $n) > $margin && max($p, $n) < $supply - $margin}]
        if {!$linear} {
            set entered {}
        } elseif {$entered eq ""} {
            set entered $time
        }
    }
    if {!$seen} {
        error "no record after the step"
    }
    if {$entered eq ""} {
        error "the outputs are outside the linear range at the end of the record"
    }
    expr {$entered - $step}
}

# times at which a line passes a level, as {time 1} rising and {time 0} falling,
# each at the first sample beyond the level
proc measure::transitions {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a line needs two or more samples"
    }
    set result {}
    set last [expr {[lindex $values 0] > $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set high [expr {$value > $level}]
        if {$high != $last} {
            lappend result [list $time $high]
        }
        set last $high
    }
    return $result
}

# radix-2 transform of a power-of-2 record, as lists of real and imaginary parts
proc measure::fft {re im} {
    set size [llength $re]
    set bits 0
    while {(1 << $bits) < $size} {
        incr bits
    }
    if {(1 << $bits) != $size} {
        error "transform length $size is not a power of 2"
    }

    # bit-reversed order
    for {set index 0; set reverse 0} {$index < $size} {incr index} {
        if {$index < $reverse} {
            set swap [lindex $re $index]
            lset re $index [lindex $re $reverse]
            lset re $reverse $swap
            set swap [lindex $im $index]
            lset im $index [lindex $im $reverse]
            lset im $reverse $swap
        }
        set bit [expr {$size >> 1}]
        while {$bit > 0 && ($reverse & $bit)} {
            set reverse [expr {$reverse ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set reverse [expr {$reverse | $bit}]
    }

    # butterflies
    for {set span 1} {$span < $size} {set span [expr {2*$span}]} {
        set angle [expr {-acos(-1)/$span}]
        for {set offset 0} {$offset < $span} {incr offset} {
            set wr [expr {cos($angle*$offset)}]
            set wi [expr {sin($angle*$offset)}]
            for {set top $offset} {$top < $size} {incr top [expr {2*$span}]} {
                set bottom [expr {$top + $span}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr*$br - $wi*$bi}]
                set ti [expr {$wr*$bi + $wi*$br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
            }
        }
    }
    list $re $im
}

# rms within a band from the average of Hann-windowed periodograms of half-overlapped
# segments of SEGMENT samples (a power of 2); a bin across a band edge counts by its share inside
proc measure::band_rms {times values low high segment} {
    set count [llength $values]
    if {[llength $times] != $count} {
        error "[llength $times] times for $count values"
    }
    if {!($low >= 0 && $high > $low)} {
        error "no band from $low to $high Hz"
    }
    if {$segment < 16 || ($segment & ($segment - 1))} {
        error "segment of $segment samples is not a power of 2 from 16"
    }
    if {$count < $segment} {
        error "record of $count samples is shorter than a segment of $segment"
    }
    set interval [expr {([lindex $times end] - [lindex $times 0])/($count - 1)}]
    if {!($interval > 0)} {
        error "times do not increase"
    }
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($gap - $interval) > 1e-4*$interval} {
            error [format "uneven sampling at %.6g s" [lindex $times $index]]
        }
    }
    set rate [expr {1.0/$interval}]
    if {$high > $rate/2} {
        error [format "band edge %.6g Hz is above half the sample rate of %.6g Hz" $high $rate]
    }

    set window {}
    set weight 0.0
    for {set index 0} {$index < $segment} {incr index} {
        set value [expr {0.5 - 0.5*cos(2*acos(-1)*$index/$segment)}]
        lappend window $value
        set weight [expr {$weight + $value*$value}]
    }
    set zeros [lrepeat $segment 0.0]

    set sums [lrepeat [expr {$segment/2}] 0.0]
    set segments 0
    for {set start 0} {$start + $segment <= $count} {incr start [expr {$segment/2}]} {
        set piece [lrange $values $start [expr {$start + $segment - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$piece]/$segment}]
        set windowed {}
        foreach value $piece factor $window {
            lappend windowed [expr {($value - $mean)*$factor}]
        }
        lassign [fft $windowed $zeros] re im
        for {set bin 1} {$bin < $segment/2} {incr bin} {
            lset sums $bin [expr {[lindex $sums $bin] + [lindex $re $bin]**2 + [lindex $im $bin]**2}]
        }
        incr segments
    }

    set resolution [expr {$rate/$segment}]
    set power 0.0
    for {set bin 1} {$bin < $segment/2} {incr bin} {
        set centre [expr {$bin*$resolution}]
        set share [expr {(min($centre + $resolution/2, $high) - max($centre - $resolution/2, $low))/$resolution}]
        if {$share <= 0} continue
        set density [expr {2.0*[lindex $sums $bin]/($segments*$rate*$weight)}]
        set power [expr {$power + $density*$resolution*min($share, 1.0)}]
    }
    expr {sqrt($power)}
}
