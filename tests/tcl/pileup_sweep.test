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

cleanupTests
