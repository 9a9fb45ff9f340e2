#!/usr/bin/env tclsh
# Phase margins from the loop bench's return ratios; the worst is the stability figure.

source [file join [file dirname [info script]] meas.tcl]

# The Cf loop is read from 100 kHz. Below that its return ratio rises with frequency (up to
# +80 degrees at 1 kHz at ff) because dc paths at the input, not Cf, set the gain there; its
# crossing lies near 8 MHz.
set lowest {cf 1e5 fb 1e3 tr 1e3}

proc margin {path lowest} {
    lassign [meas::read_wrdata $path] frequencies real imaginary
    set keep {}
    foreach f $frequencies re $real im $imaginary {
        if {$f >= $lowest} {
            lappend keep [list $f $re $im]
        }
    }
    if {[llength $keep] < 2} {
        error "$path: no points above $lowest Hz"
    }
    set f {}; set re {}; set im {}
    foreach point $keep {
        lassign $point a b c
        lappend f $a; lappend re $b; lappend im $c
    }
    return [meas::phase_margin $f $re $im]
}

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set margins {}
foreach leak {0 20} {
    foreach loop {cf fb tr} {
        lassign [margin [file join $dir loop_${loop}_$leak.dat] [dict get $lowest $loop]] crossover pm
        puts [format "pm_%s_%s_deg = %.2f" $loop $leak $pm]
        puts [format "crossover_%s_%s_mhz = %.4g" $loop $leak [expr {$crossover / 1e6}]]
        lappend margins $pm
    }
}
puts [format "phase_margin_deg = %.2f" [meas::worst_min $margins]]
