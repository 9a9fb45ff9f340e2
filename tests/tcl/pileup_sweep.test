# Tests of the closed-form pile-up sweep
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts pileup_sweep.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Worked by hand: 5 nA returns 20000 e in 640.8 ns; with tau 0.5 us, y(T) = -5722 e, and 359 ns later
# -5722 x 0.4875 = -2790 e. With 7.5 nA (427.2 ns) and tau 0.2 us, y(T) = -5860 e, times 0.0571 = -335 e.
test undershoot-1.1 {slow coupling, small return} -body {
    near [pileup::undershoot 20000 0.5e-6 5e-9 1e-6] -2790 2
} -result 1

test undershoot-1.2 {fast coupling, larger return} -body {
    near [pileup::undershoot 20000 0.2e-6 7.5e-9 1e-6] -335 2
} -result 1

test undershoot-1.3 {still returning at the observation time, both orders of tau} -body {
    set short [pileup::undershoot 20000 0.1e-6 2e-9 1e-6]
    set long [pileup::undershoot 20000 0.5e-6 2e-9 1e-6]
    list [expr {$short < 0}] [expr {$long < $short}]
} -result {1 1}

test undershoot-1.4 {a faster return leaves less undershoot at 1 us} -body {
    expr {[pileup::undershoot 20000 0.2e-6 15e-9 1e-6] > [pileup::undershoot 20000 0.2e-6 7.5e-9 1e-6]}
} -result 1

test undershoot-2.1 {garbled current} -body {
    pileup::undershoot 20000 0.2e-6 7.5n 1e-6
} -returnCodes error -result {undershoot: current '7.5n' is not a positive number}

test undershoot-2.2 {zero time constant} -body {
    pileup::undershoot 20000 0 7.5e-9 1e-6
} -returnCodes error -result {undershoot: tau '0' is not a positive number}

test table-1.1 {one row per tau, one column per current} -body {
    set lines [split [pileup::table {0.2e-6 0.5e-6} {5e-9 7.5e-9}] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 3]
} -result {4 {| tau_HP (us) | 5 nA | 7.5 nA |} {| 0.50 | 2789 | 1570 |}}

# A current of 1 fA keeps the output flat for seconds, so the response is that of a step through
# CR-RC with 200 and 50 ns: the peak is (4/3)(e^-0.4621 - e^-1.8484) = 0.62996 of the step, at
# 92.4 ns, so 20000 e give 12599 e.
test peak-1.1 {step through the high-pass and the pole} -body {
    near [pileup::peak 20000 0.2e-6 1e-15 50e-9] 12599 3
} -result 1

test peak-1.2 {without a pole the peak is the charge itself} -body {
    near [pileup::peak 3500 0.2e-6 7.5e-9] 3500 1
} -result 1

test peak-1.3 {equal time constants take the limit, between the neighbours on either side} -body {
    set low [pileup::peak 20000 0.2e-6 1e-15 0.19e-6]
    set equal [pileup::peak 20000 0.2e-6 1e-15 0.2e-6]
    set high [pileup::peak 20000 0.2e-6 1e-15 0.21e-6]
    list [expr {$low > $equal}] [expr {$equal > $high}] [near $equal 7358 3]
} -result {1 1 1}

# Without a pole the late hit peaks at once on the undershoot of 1.2: 3500 - 335 = 3165 e.
test apparent-1.1 {late hit on the undershoot, no pole} -body {
    near [pileup::apparent 20000 0.2e-6 7.5e-9 0 1e-6 3500] 3165 2
} -result 1

test apparent-1.2 {a slower pole leaves less of the late hit, in both orders} -body {
    set fast [pileup::apparent 20000 0.2e-6 7.5e-9 25e-9 1e-6 3500]
    set slow [pileup::apparent 20000 0.2e-6 7.5e-9 75e-9 1e-6 3500]
    list [expr {$fast > $slow}] [expr {$slow < $fast}] [expr {$fast < 3165}]
} -result {1 1 1}

test apparent-1.3 {a smaller return current leaves less of the late hit} -body {
    expr {[pileup::apparent 20000 0.2e-6 5e-9 50e-9 1e-6 3500] < [pileup::apparent 20000 0.2e-6 7.5e-9 50e-9 1e-6 3500]}
} -result 1

test apparent-2.1 {negative pole} -body {
    pileup::apparent 20000 0.2e-6 7.5e-9 -1e-9 1e-6 3500
} -returnCodes error -result {apparent: pole '-1e-9' is not a positive number}

test apparent-2.2 {missing late charge} -body {
    pileup::apparent 20000 0.2e-6 7.5e-9 50e-9 1e-6 {}
} -returnCodes error -result {apparent: late '' is not a positive number}

test late_table-1.1 {one row per pole, one column per current} -body {
    set lines [split [pileup::late_table 0.2e-6 {0 50e-9} {7.5e-9}] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2]
} -result {4 {| pole (ns) | 7.5 nA |} {| 0 | 3164 |}}

cleanupTests
