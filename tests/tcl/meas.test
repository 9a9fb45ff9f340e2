# Tests of scripts/meas.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts meas.tcl]
set cases [file normalize [file join $here .. cases]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_list {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach v $values e $expected {
        if {![near $v $e $tolerance]} {
            return 0
        }
    }
    return 1
}

# Log-spaced sweep of T = gain / (1 + j f / pole)^order
proc pole_sweep {gain pole order} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10.0 ** ($k / 20.0)}]
        set x [expr {$f / $pole}]
        set magnitude [expr {$gain / (1 + $x * $x) ** ($order / 2.0)}]
        set phase [expr {-$order * atan($x)}]
        lappend frequencies $f
        lappend real [expr {$magnitude * cos($phase)}]
        lappend imaginary [expr {$magnitude * sin($phase)}]
    }
    list $frequencies $real $imaginary
}

# input checks

test is_number-1.1 {plain decimal forms} -body {
    lmap text {1 -2.5 +.5 3. 1e-3 -4.2E+07} {meas::is_number $text}
} -result {1 1 1 1 1 1}

test is_number-1.2 {forms that Tcl would take as doubles} -body {
    lmap text {NaN inf 0x1f { 1} {1 } {} e3 1e 1.2V} {meas::is_number $text}
} -result {0 0 0 0 0 0 0 0 0}

test numbers-1.1 {list passes through} -body {
    meas::numbers test {1 2.5}
} -result {1 2.5}

test numbers-2.1 {empty list} -body {
    meas::numbers test {}
} -returnCodes error -result {test: empty list}

test numbers-2.2 {garbled value} -body {
    meas::numbers test {1 two}
} -returnCodes error -result {test: 'two' is not a number}

test pair-1.1 {equal lengths pass} -body {
    meas::pair test {0 1} {5 6}
} -result {}

test pair-2.1 {more values than times} -body {
    meas::pair test {0 1} {5 6 7}
} -returnCodes error -result {test: 2 times against 3 values}

test read_file-1.1 {known content} -body {
    string range [meas::read_file [file join $cases wrdata_two.dat]] 0 19
} -result {# written by hand in}

test read_file-2.1 {missing file} -body {
    meas::read_file [file join $cases no_such.dat]
} -returnCodes error -match glob -result {cannot read '*no_such.dat'}

# read_values

test read_values-1.1 {known values, spacing and no space around =} -body {
    meas::read_values [file join $cases values.log] {voff_c0 gain spaced}
} -result {voff_c0 2.5000000000e-02 gain 1.6e-05 spaced -3.5}

test read_values-1.2 {the last of repeated lines wins} -body {
    dict get [meas::read_values [file join $cases values.log] repeated] repeated
} -result 2

test read_values-2.1 {missing name} -body {
    meas::read_values [file join $cases values.log] {voff_c0 voff_c1}
} -returnCodes error -match glob -result {*no value for 'voff_c1'}

test read_values-2.2 {an expression on the left is not a name} -body {
    meas::read_values [file join $cases values.log] v
} -returnCodes error -match glob -result {*no value for 'v'}

test read_values-2.3 {value with trailing words} -body {
    meas::read_values [file join $cases values.log] enc_e
} -returnCodes error -match glob -result {*'enc_e' is '123.4 targ= 5', not a number}

test read_values-2.4 {value with a unit} -body {
    meas::read_values [file join $cases values.log] with_unit
} -returnCodes error -match glob -result {*not a number}

test read_values-2.5 {nan} -body {
    meas::read_values [file join $cases values.log] not_a_value
} -returnCodes error -match glob -result {*not a number}

test read_values-2.6 {hexadecimal} -body {
    meas::read_values [file join $cases values.log] hex_value
} -returnCodes error -match glob -result {*not a number}

test read_values-2.7 {empty value} -body {
    meas::read_values [file join $cases values.log] empty_value
} -returnCodes error -match glob -result {*not a number}

test read_values-2.8 {missing file} -body {
    meas::read_values [file join $cases no_such.log] gain
} -returnCodes error -match glob -result {cannot read*}

# read_wrdata

test read_wrdata-1.1 {known columns} -body {
    meas::read_wrdata [file join $cases wrdata_two.dat]
} -result [list \
    {0.0000000000e+00 1.0000000000e-09 2.0000000000e-09 4.0000000000e-09} \
    {0.0000000000e+00 2.0000000000e-09 4.0000000000e-09 8.0000000000e-09} \
    {0.0000000000e+00 1.0000000000e-09 2.0000000000e-09 4.0000000000e-09} \
    {5.0000000000e+00 4.9999999990e+00 4.9999999980e+00 4.9999999960e+00}]

test read_wrdata-2.1 {ragged row} -body {
    meas::read_wrdata [file join $cases wrdata_ragged.dat]
} -returnCodes error -match glob -result {*row 3 has 3 columns, not 4}

test read_wrdata-2.2 {nan} -body {
    meas::read_wrdata [file join $cases wrdata_text.dat]
} -returnCodes error -match glob -result {*row 2 has 'nan', not a number}

test read_wrdata-2.3 {header row} -body {
    meas::read_wrdata [file join $cases wrdata_header.dat]
} -returnCodes error -match glob -result {*row 1 has 'time', not a number}

test read_wrdata-2.4 {no data} -body {
    meas::read_wrdata [file join $cases wrdata_empty.dat]
} -returnCodes error -match glob -result {*no data}

test read_wrdata-2.5 {missing file} -body {
    meas::read_wrdata [file join $cases no_such.dat]
} -returnCodes error -match glob -result {cannot read*}

# crossings

test crossings-1.1 {rising edges of a triangle} -body {
    meas::crossings {0 1 2 3 4} {0 2 0 2 0} 1 rise
} -result {0.5 2.5}

test crossings-1.2 {falling edges of the same triangle} -body {
    meas::crossings {0 1 2 3 4} {0 2 0 2 0} 1 fall
} -result {1.5 3.5}

test crossings-1.3 {a signal that falls first} -body {
    list [meas::crossings {0 1 2} {2 0 2} 1 rise] [meas::crossings {0 1 2} {2 0 2} 1 fall]
} -result {1.5 0.5}

test crossings-1.4 {interpolation on an uneven step} -body {
    meas::crossings {0 1 5} {0 0 4} 3 rise
} -result 4.0

test crossings-1.5 {a sample on the level counts once} -body {
    meas::crossings {0 1 2 3} {0 1 1 2} 1 rise
} -result 1.0

test crossings-1.6 {no crossing} -body {
    meas::crossings {0 1 2} {0 0.5 0.9} 1 rise
} -result {}

test crossings-2.1 {bad direction} -body {
    meas::crossings {0 1} {0 2} 1 up
} -returnCodes error -match glob -result {*not rise or fall}

test crossings-2.2 {unequal lengths} -body {
    meas::crossings {0 1 2} {0 2} 1 rise
} -returnCodes error -match glob -result {*3 times against 2 values}

test crossings-2.3 {empty waveform} -body {
    meas::crossings {} {} 1 rise
} -returnCodes error -match glob -result {*empty list}

test crossings-2.4 {garbled value} -body {
    meas::crossings {0 1} {0 x} 1 rise
} -returnCodes error -match glob -result {*'x' is not a number}

# count_pulses

test count_pulses-1.1 {three pulses} -body {
    meas::count_pulses {0 1 2 3 4 5 6} {0 1 0 1 0 1 0} 0.5
} -result 3

test count_pulses-1.2 {a signal that starts high counts rises only} -body {
    meas::count_pulses {0 1 2 3 4} {1 0 1 0 1} 0.5
} -result 2

test count_pulses-1.3 {level above the pulses} -body {
    meas::count_pulses {0 1 2 3 4} {0 1 0 1 0} 1.5
} -result 0

test count_pulses-2.1 {garbled value} -body {
    meas::count_pulses {0 1 2} {0 1 one} 0.5
} -returnCodes error -match glob -result {*not a number}

# settle_time

proc decay {rising} {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 1e-8}]
        set v [expr {exp(-$t / 1e-6)}]
        lappend times $t
        lappend values [expr {$rising ? 1 - $v : $v}]
    }
    list $times $values
}

# Known answer: exp(-t/tau) leaves the band at tau ln(1 / (0.01 + exp(-10))) = 4.6007 us.
test settle_time-1.1 {falling exponential} -body {
    lassign [decay 0] times values
    near [meas::settle_time $times $values 0.01] 4.6007e-6 2e-9
} -result 1

test settle_time-1.2 {rising exponential gives the same time} -body {
    lassign [decay 1] times values
    near [meas::settle_time $times $values 0.01] 4.6007e-6 2e-9
} -result 1

test settle_time-1.3 {a late excursion below the final value} -body {
    near [meas::settle_time {0 1 2 3 4} {1 1 0.5 1 1} 0.1] 2.8 1e-12
} -result 1

test settle_time-1.4 {never leaves the band} -body {
    meas::settle_time {0 1 2} {1.0 1.05 1.0} 0.1
} -result 0

test settle_time-2.1 {tolerance not positive} -body {
    meas::settle_time {0 1} {1 1} 0
} -returnCodes error -match glob -result {*not positive}

test settle_time-2.2 {empty waveform} -body {
    meas::settle_time {} {} 0.1
} -returnCodes error -match glob -result {*empty list}

test settle_time-2.3 {unequal lengths} -body {
    meas::settle_time {0 1 2} {1 1} 0.1
} -returnCodes error -match glob -result {*3 times against 2 values}

# phase_margin

# Known answers: 100 / (1 + jf/1k)^2 crosses at 1k sqrt(99) with 180 - 2 atan(sqrt(99)) = 11.48 deg;
# 1000 / (1 + jf/1k)^3 crosses at the same frequency with 180 - 3 atan(sqrt(99)) = -72.78 deg.
test phase_margin-1.1 {two poles} -body {
    lassign [meas::phase_margin {*}[pole_sweep 100 1e3 2]] crossover margin
    list [near $crossover 9949.9 50] [near $margin 11.48 0.2]
} -result {1 1}

test phase_margin-1.2 {three poles, phase unwrapped past -180} -body {
    lassign [meas::phase_margin {*}[pole_sweep 1000 1e3 3]] crossover margin
    list [near $crossover 9949.9 50] [near $margin -72.78 0.2]
} -result {1 1}

test phase_margin-1.3 {one pole} -body {
    lassign [meas::phase_margin {*}[pole_sweep 100 1e3 1]] crossover margin
    list [near $crossover 99995 500] [near $margin 90.57 0.2]
} -result {1 1}

test phase_margin-2.1 {swapped sign} -body {
    lassign [pole_sweep 100 1e3 2] frequencies real imaginary
    meas::phase_margin $frequencies [lmap v $real {expr {-$v}}] [lmap v $imaginary {expr {-$v}}]
} -returnCodes error -match glob -result {*not a negative-feedback one at the lowest frequency}

# An integrator and one pole, (1k / jf) / (1 + jf/10k): |T| = 1 at 995.0 Hz, where the phase is
# -90 - atan(0.0995) = -95.68 deg, so the margin is 84.32 deg.
test phase_margin-1.4 {integrator and one pole} -body {
    set frequencies [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {expr {10.0 * 10 ** ($k / 5.0)}}]
    set real {}
    set imaginary {}
    foreach f $frequencies {
        # T = 1000 / (j f (1 + j f / 1e4)) = 1000 / (-f^2/1e4 + j f)
        set a [expr {-$f * $f / 1e4}]
        set b $f
        set d [expr {$a * $a + $b * $b}]
        lappend real [expr {1000.0 * $a / $d}]
        lappend imaginary [expr {-1000.0 * $b / $d}]
    }
    lassign [meas::phase_margin $frequencies $real $imaginary] crossover margin
    list [near $crossover 995.0 20] [near $margin 84.32 0.5]
} -result {1 1}

test phase_margin-2.6 {starts near +90 degrees, not a negative-feedback loop} -body {
    meas::phase_margin {10 100 1000} {0.1 0.1 0.1} {10 1 0.1}
} -returnCodes error -match glob -result {*not a negative-feedback one*}

test phase_margin-2.2 {starts below 1} -body {
    meas::phase_margin {*}[pole_sweep 0.5 1e3 2]
} -returnCodes error -match glob -result {*starts below 1}

test phase_margin-2.3 {never crosses 1} -body {
    meas::phase_margin {*}[pole_sweep 1e12 1e3 1]
} -returnCodes error -match glob -result {*never falls through 1}

test phase_margin-2.4 {unequal lengths} -body {
    meas::phase_margin {1 10 100} {10 1} {0 -1 -2}
} -returnCodes error -match glob -result {*3 times against 2 values}

test phase_margin-2.5 {frequency not positive} -body {
    meas::phase_margin {0 10 100} {10 1 0.1} {0 -1 -2}
} -returnCodes error -match glob -result {*frequency 0 is not positive}

# window

test window-1.1 {inclusive bounds} -body {
    meas::window {0 1 2 3 4} {10 11 12 13 14} 1 3
} -result {11 12 13}

test window-2.1 {no sample inside} -body {
    meas::window {0 1 2} {10 11 12} 1.2 1.8
} -returnCodes error -match glob -result {*no sample*}

test window-2.2 {garbled bound} -body {
    meas::window {0 1 2} {10 11 12} start 1
} -returnCodes error -match glob -result {*not a number}

# statistics

test mean-1.1 {known mean} -body {
    meas::mean {1 2 3 4}
} -result 2.5

test mean-2.1 {empty list} -body {
    meas::mean {}
} -returnCodes error -match glob -result {*empty list}

test mean-2.2 {garbled value} -body {
    meas::mean {1 2 three}
} -returnCodes error -match glob -result {*'three' is not a number}

# Population sigma of this list is 2.0, the sample sigma sqrt(32/7).
test sigma-1.1 {sample standard deviation} -body {
    near [meas::sigma {2 4 4 4 5 5 7 9}] [expr {sqrt(32.0 / 7)}] 1e-12
} -result 1

test sigma-1.2 {a shift does not change it} -body {
    near [meas::sigma {-98 -96 -96 -96 -95 -95 -93 -91}] [expr {sqrt(32.0 / 7)}] 1e-12
} -result 1

test sigma-2.1 {one value} -body {
    meas::sigma {3}
} -returnCodes error -match glob -result {*at least two values}

test sigma-2.2 {empty list} -body {
    meas::sigma {}
} -returnCodes error -match glob -result {*empty list}

test sigma-2.3 {garbled value} -body {
    meas::sigma {1 2 x}
} -returnCodes error -match glob -result {*not a number}

test worst_max-1.1 {larger value last} -body {
    meas::worst_max {3 7}
} -result 7

test worst_max-1.2 {larger value first} -body {
    meas::worst_max {7 3}
} -result 7

test worst_max-1.3 {negative values} -body {
    meas::worst_max {-5 -2 -9}
} -result -2

test worst_max-2.1 {empty list} -body {
    meas::worst_max {}
} -returnCodes error -match glob -result {*empty list}

test worst_max-2.2 {garbled value} -body {
    meas::worst_max {1 NaN}
} -returnCodes error -match glob -result {*not a number}

test worst_min-1.1 {smaller value last} -body {
    meas::worst_min {7 3}
} -result 3

test worst_min-1.2 {smaller value first} -body {
    meas::worst_min {3 7}
} -result 3

test worst_min-1.3 {negative values} -body {
    meas::worst_min {-5 -2 -9}
} -result -9

test worst_min-2.1 {empty list} -body {
    meas::worst_min {}
} -returnCodes error -match glob -result {*empty list}

test worst_min-2.2 {garbled value} -body {
    meas::worst_min {1 --2}
} -returnCodes error -match glob -result {*not a number}

cleanupTests
