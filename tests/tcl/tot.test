# Tests of scripts/tot.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts tot.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tot-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# hit output on a 1 ns grid: 1.2 V inside each {rise fall} pair (seconds), 0 elsewhere
proc hit_wave {pulses stop} {
    set times {}
    set values {}
    for {set ns 0} {$ns <= $stop * 1e9} {incr ns} {
        set t [expr {$ns * 1e-9}]
        set level 0.0
        foreach {rise fall} $pulses {
            if {$t >= $rise && $t < $fall} {
                set level 1.2
            }
        }
        lappend times $t
        lappend values $level
    }
    list $times $values
}

# A run folder as signoff sim leaves it, with one corner's command.log and tot.dat.
proc corner_folder {root corner offset {charges {2000 5000 20000 40000}}} {
    set folder [file join $root spec tot $corner]
    write_text [file join $folder command.log] [join [list \
        "# model parameters from the pulse run (code 3, 1 nA)" \
        "tau_f_ns = 247.1" "slope_mv_per_ns = 0.3088" "tau_hp_ns = 124.2" "thr_c3 = 1246.9" \
        "error_ns = [expr {88.3 + $offset}]" "bits = 2.00" "cpu_s = 40.2"] \n]\n
    set lines {"# charge_e model_ns pixel_ns"}
    foreach charge $charges {
        set model [expr {100.0 * log($charge / 1000.0) + $offset}]
        set pixel [expr {$charge in {5000 20000 40000} ? $model + 80.0 : -1}]
        lappend lines [format "%d %.3f %.3f" $charge $model $pixel]
    }
    write_text [file join $folder tot.dat] [join $lines \n]\n
}

# check deck

test deck-1.1 {three detector hits 2.5 us apart at code 3, written out} -body {
    set deck [tot::check_deck {/kit/header.spice /run/cells.spice} 1.2]
    set lines [split $deck \n]
    list [lindex $lines 0] [lindex $lines 1] \
        [regexp {\nihit pad 0 pwl\(0 0 3e-07 0 3\.01e-07 8\.01e-08 3\.1e-07 8\.01e-08 3\.11e-07 0 2\.8e-06 0 2\.801e-06 3\.204e-07 2\.81e-06 3\.204e-07 2\.811e-06 0 5\.3e-06 0 5\.301e-06 6\.408e-07 5\.31e-06 6\.408e-07 5\.311e-06 0\)\n} $deck] \
        [expr {"vcode2 code2s 0 0" in $lines && "vcode1 code1s 0 1.2" in $lines}] \
        [expr {"set num_threads=1" in $lines}] \
        [regexp {\ntran 1n 7\.5e-06 0 2n\nwrdata check } $deck]
} -result {{pixel time over threshold at detector hits} {.include /kit/header.spice} 1 1 1 1}

# transistor widths

test widths-1.1 {known widths} -body {
    lassign [hit_wave {0.33e-6 0.53e-6 2.83e-6 3.15e-6 5.34e-6 5.73e-6} 7.5e-6] times hit
    lassign [tot::pixel_widths $times $hit 1.2 {0.3e-6 2.8e-6 5.3e-6}] widths extra
    list [lmap width $widths {format %.0f [expr {$width * 1e9}]}] $extra
} -result {{200 320 390} 0}

test widths-1.2 {a second pulse after a hit is counted apart} -body {
    lassign [hit_wave {0.33e-6 0.53e-6 2.83e-6 3.15e-6 3.9e-6 3.95e-6 5.34e-6 5.73e-6} 7.5e-6] times hit
    lassign [tot::pixel_widths $times $hit 1.2 {0.3e-6 2.8e-6 5.3e-6}] widths extra
    list [lmap width $widths {format %.0f [expr {$width * 1e9}]}] $extra
} -result {{200 320 390} 1}

test widths-2.1 {hit high when the detector pulse arrives} -body {
    lassign [hit_wave {0.2e-6 0.53e-6} 2.0e-6] times hit
    tot::pixel_widths $times $hit 1.2 {0.3e-6}
} -returnCodes error -result {hit is high at the detector hit at 300 ns}

test widths-2.2 {no hit} -body {
    lassign [hit_wave {0.33e-6 0.53e-6} 5.0e-6] times hit
    tot::pixel_widths $times $hit 1.2 {0.3e-6 2.8e-6}
} -returnCodes error -result {hit does not rise within 200 ns of the detector hit at 2800 ns}

test widths-2.3 {hit still high at the next detector pulse} -body {
    lassign [hit_wave {0.33e-6 2.9e-6} 5.0e-6] times hit
    tot::pixel_widths $times $hit 1.2 {0.3e-6 2.8e-6}
} -returnCodes error -match glob -result {hit does not fall before 2800 ns*}

# resolution

test bits-1.1 {four clock counts are two bits} -body {
    tot::bits {40e-9 106e-9 235e-9 315e-9 299e-9} 100e-9
} -result 2.0

test bits-1.2 {sixteen clock counts are four bits} -body {
    set widths {}
    for {set count 0} {$count < 16} {incr count} {
        lappend widths [expr {($count + 0.5) * 100e-9}] [expr {($count + 0.7) * 100e-9}]
    }
    tot::bits $widths 100e-9
} -result 4.0

test bits-2.1 {negative width} -body {
    tot::bits {40e-9 -1e-9} 100e-9
} -returnCodes error -match glob -result {ToT * is negative}

test bits-2.2 {width that is not a number} -body {
    tot::bits {40e-9 high} 100e-9
} -returnCodes error -match glob -result {ToT: 'high' is not a number}

test error-1.1 {largest difference, in both orders} -body {
    list [tot::worst_error {100 200 300} {150 190 310}] [tot::worst_error {150 190 310} {100 200 300}] \
        [tot::worst_error {300 200 100} {310 190 150}]
} -result {50 50 50}

test error-2.1 {points that do not pair up} -body {
    tot::worst_error {100 200} {150}
} -returnCodes error -result {2 model points against 1 transistor points}

# thresholds

test thresholds-1.1 {tap offsets over the model's train gain} -body {
    lmap threshold [tot::thresholds {0.019 0.018 0.017 0.016 0.015 0.014 0.013 0.012} 0.016 1250.0] {
        format %.2f $threshold
    }
} -result {1484.38 1406.25 1328.12 1250.00 1171.88 1093.75 1015.62 937.50}

test thresholds-2.1 {seven offsets} -body {
    tot::thresholds {0.019 0.018 0.017 0.016 0.015 0.014 0.013} 0.016 1250.0
} -returnCodes error -result {7 tap offsets, not 8}

test thresholds-2.2 {a tap below din} -body {
    tot::thresholds {0.019 0.018 0.017 0.016 0.015 0.014 0.013 -0.001} 0.016 1250.0
} -returnCodes error -result {tap offset -1.000 mV is not above din}

test thresholds-2.3 {no train gain} -body {
    tot::thresholds {0.019 0.018 0.017 0.016 0.015 0.014 0.013 0.012} 0 1250.0
} -returnCodes error -match glob -result {*gives no train gain}

# sweep document

test table-1.1 {three corners: charge table first, then the transistor points} -body {
    set root [file join $scratch run]
    foreach corner {tt ss_cold ff_hot} offset {0 10 -10} {
        corner_folder $root $corner $offset
    }
    set lines [split [tot::table $root {tt ss_cold ff_hot} "revision abc"] \n]
    list [string match "Generated by *$root (revision abc)*" [lindex $lines 2]] \
        [lsearch -inline $lines {| charge (e) |*}] \
        [lsearch -inline $lines {| 5000 |*}] \
        [lsearch -inline $lines {| 20000 | ss_cold |*}] \
        [lsearch -inline $lines {| largest model*}] \
        [expr {[lsearch $lines {| 3000 |*}] >= 0}]
} -result [list 1 {| charge (e) | tt model (ns) | ss_cold model (ns) | ff_hot model (ns) |} \
    {| 5000 | 160.9 | 170.9 | 150.9 |} {| 20000 | ss_cold | 309.6 | 389.6 | -80.0 |} \
    {| largest model minus transistors (ns) | 88.3 | 98.3 | 78.3 |} 0]

test table-2.1 {a corner that did not run} -body {
    set root [file join $scratch partial]
    corner_folder $root tt 0
    corner_folder $root ff_hot 0
    tot::table $root {tt ss_cold ff_hot} "revision abc"
} -returnCodes error -match glob -result {no run of the tot bench at ss_cold in *}

test table-2.2 {corners that swept different charges} -body {
    set root [file join $scratch uneven]
    corner_folder $root tt 0
    corner_folder $root ss_cold 0 {2000 5000 20000}
    tot::table $root {tt ss_cold} "revision abc"
} -returnCodes error -result {the runs at tt and ss_cold swept different charges}

test table-2.3 {a run that stopped before its figures} -body {
    set root [file join $scratch stopped]
    corner_folder $root tt 0
    write_text [file join $root spec tot tt command.log] "tot: hit does not rise within 200 ns\n"
    tot::table $root {tt} "revision abc"
} -returnCodes error -match glob -result {*unexpected line 'tot: hit does not rise*}

test table-2.4 {a garbled table row} -body {
    set root [file join $scratch garbled]
    corner_folder $root tt 0
    write_text [file join $root spec tot tt tot.dat] "2000 40.0\n"
    tot::table $root {tt} "revision abc"
} -returnCodes error -match glob -result {*is not charge, model and transistor ToT}

# the bench outside signoff

test main-2.1 {no run environment} -setup {
    array set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    tot::main
} -cleanup {
    array set ::env [array get saved]
} -returnCodes error -result {SIGNOFF_HEADER is not set}

foreach path [glob -nocomplain -directory $scratch *] {
    file delete -force $path
}
cleanupTests
file delete -force $scratch
