# Waveform and log measurements shared by the benches

package provide meas 1.0

namespace eval meas {
    namespace export read_values read_wrdata crossings count_pulses settle_time \
        phase_margin window mean sigma worst_max worst_min
}

# Input checks

# Plain decimal numbers only: Tcl's own double check also takes NaN, Inf, hex and padding.
proc meas::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc meas::numbers {what values} {
    if {[llength $values] == 0} {
        error "$what: empty list"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "$what: '$value' is not a number"
        }
    }
    return $values
}

proc meas::pair {what times values} {
    numbers "$what time" $times
    numbers "$what value" $values
    if {[llength $times] != [llength $values]} {
        error "$what: [llength $times] times against [llength $values] values"
    }
}

proc meas::read_file {path} {
    if {![file readable $path]} {
        error "cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice log values

proc meas::read_values {path names} {
    set found [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name value]} {
            if {$name in $names} {
                dict set found $name [string trim $value]
            }
        }
    }

    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: no value for '$name'"
        }
        set value [dict get $found $name]
        if {![is_number $value]} {
            error "$path: '$name' is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# wrdata columns

# Lines starting with # are comments, so a test case can say where it came from.
proc meas::read_wrdata {path} {
    set width 0
    set row 0
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {$width == 0} {
            set width [llength $fields]
        } elseif {[llength $fields] != $width} {
            error "$path: row $row has [llength $fields] columns, not $width"
        }
        set index 0
        foreach field $fields {
            if {![is_number $field]} {
                error "$path: row $row has '$field', not a number"
            }
            lappend column($index) $field
            incr index
        }
    }
    if {$row == 0} {
        error "$path: no data"
    }
    set columns {}
    for {set index 0} {$index < $width} {incr index} {
        lappend columns $column($index)
    }
    return $columns
}

# Crossings and pulses

proc meas::crossings {times values level direction} {
    pair crossings $times $values
    numbers "crossings level" [list $level]
    if {$direction ni {rise fall}} {
        error "crossings: direction '$direction' is not rise or fall"
    }

    set result {}
    set count [llength $values]
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$crossed} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
    }
    return $result
}

proc meas::count_pulses {times values level} {
    llength [crossings $times $values $level rise]
}

# Settling

proc meas::settle_time {times values tolerance} {
    pair settle_time $times $values
    numbers "settle_time tolerance" [list $tolerance]
    if {$tolerance <= 0} {
        error "settle_time: tolerance $tolerance is not positive"
    }

    set final [lindex $values end]
    for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $tolerance} {
            break
        }
    }
    if {$i < 0} {
        return 0
    }

    # interpolate to the edge of the band
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set e0 [expr {abs([lindex $values $i] - $final)}]
    set e1 [expr {abs([lindex $values [expr {$i + 1}]] - $final)}]
    return [expr {$t0 + ($e0 - $tolerance) * ($t1 - $t0) / double($e0 - $e1)}]
}

# Loop stability

proc meas::phase_margin {frequencies real imaginary} {
    pair "phase_margin real" $frequencies $real
    pair "phase_margin imaginary" $frequencies $imaginary
    foreach f $frequencies {
        if {$f <= 0} {
            error "phase_margin: frequency $f is not positive"
        }
    }
    # A negative-feedback return ratio starts between 0 and -180 degrees: near 0 for a plain
    # loop, near -90 where an integrator sets the low-frequency gain.
    set start [expr {atan2([lindex $imaginary 0], [lindex $real 0]) * 180.0 / acos(-1)}]
    if {$start > 10.0 || $start <= -180.0} {
        error "phase_margin: return ratio is not a negative-feedback one at the lowest frequency"
    }

    set pi [expr {acos(-1)}]
    set magnitudes {}
    set phases {}
    set previous 0.0
    set offset 0.0
    foreach re $real im $imaginary {
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) + $offset}]
        while {$phase - $previous > $pi} {
            set phase [expr {$phase - 2 * $pi}]
            set offset [expr {$offset - 2 * $pi}]
        }
        while {$previous - $phase > $pi} {
            set phase [expr {$phase + 2 * $pi}]
            set offset [expr {$offset + 2 * $pi}]
        }
        lappend phases $phase
        set previous $phase
    }

    if {[lindex $magnitudes 0] < 1} {
        error "phase_margin: |T| starts below 1"
    }
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        if {[lindex $magnitudes $i] < 1} {
            break
        }
    }
    if {$i == [llength $magnitudes]} {
        error "phase_margin: |T| never falls through 1"
    }

    # log-log interpolation of |T|, phase linear in log f
    set j [expr {$i - 1}]
    set lf0 [expr {log([lindex $frequencies $j])}]
    set lf1 [expr {log([lindex $frequencies $i])}]
    set lm0 [expr {log([lindex $magnitudes $j])}]
    set lm1 [expr {log([lindex $magnitudes $i])}]
    set fraction [expr {$lm0 / ($lm0 - $lm1)}]
    set crossover [expr {exp($lf0 + $fraction * ($lf1 - $lf0))}]
    set phase [expr {[lindex $phases $j] + $fraction * ([lindex $phases $i] - [lindex $phases $j])}]
    return [list $crossover [expr {180.0 + $phase * 180.0 / $pi}]]
}

# Windows and statistics

proc meas::window {times values start stop} {
    pair window $times $values
    numbers "window bounds" [list $start $stop]
    set result {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            lappend result $v
        }
    }
    if {[llength $result] == 0} {
        error "window: no sample between $start and $stop"
    }
    return $result
}

proc meas::mean {values} {
    numbers mean $values
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc meas::sigma {values} {
    numbers sigma $values
    if {[llength $values] < 2} {
        error "sigma: needs at least two values"
    }
    set average [mean $values]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

proc meas::worst_max {values} {
    numbers worst_max $values
    tcl::mathfunc::max {*}$values
}

proc meas::worst_min {values} {
    numbers worst_min $values
    tcl::mathfunc::min {*}$values
}
