# Tests of scripts/logic.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts logic.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] logic-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Allowed pairs

test pairs-1 {the default wait allows 13 pairs, up to 6 searches at 2 cycles} -body {
    set pairs [logic::allowed_pairs 40 256]
    list [llength $pairs] [lindex $pairs 0] [lindex $pairs end] \
        [expr {{2 6} in $pairs}] [expr {{3 4} in $pairs}] [expr {{3 5} in $pairs}] \
        [expr {{4 4} in $pairs}]
} -result {13 {2 1} {4 3} 1 1 0 0}

test pairs-2 {the code-7 case at 4 cycles and 3 searches ends exactly on 256 with a wait of 46} -body {
    list [expr {{4 3} in [logic::allowed_pairs 46 256]}] \
        [expr {{4 3} in [logic::allowed_pairs 47 256]}]
} -result {1 0}

# Reset bench

set reset_text {unknown output: SLOT_CYCLES 4 SEARCHES 3 bit 2 at 0 ns
13 parameter pairs, 13 reached done after the last release
12 unknown samples
unknown outputs = 2
reset_tb.sv:165: $finish called at 80951000 (1ps)}

test reset-1 {count of unknown bits} -body {
    logic::reset_unknown $reset_text
} -result 2

test reset-2 {a bench that stops before its count fails} -body {
    logic::reset_unknown [join [lrange [split $reset_text \n] 0 2] \n]
} -returnCodes error -match glob -result {no unknown outputs line*}

test reset-3 {a count that is not a number fails} -body {
    logic::reset_unknown [string map {{= 2} {= x}} $reset_text]
} -returnCodes error -match glob -result {no unknown outputs line*}

test reset-4 {two counts fail} -body {
    logic::reset_unknown "$reset_text\nunknown outputs = 0"
} -returnCodes error -match glob -result {2 unknown outputs lines*}

# Stubbed bench

test calib-1 {failures of calib_tb} -body {
    logic::calib_failures "FAIL fires from 3: code (t = 1 ns)\nSLOT_CYCLES 2 SEARCHES 6: 1060 passed, 8 failed"
} -result 8

test calib-2 {a clean run} -body {
    logic::calib_failures "SLOT_CYCLES 4 SEARCHES 3: 1068 passed, 0 failed"
} -result 0

test calib-3 {no summary fails} -body {
    logic::calib_failures "FAIL fires from 3: code (t = 1 ns)"
} -returnCodes error -match glob -result {no calib_tb summary line*}

test calib-4 {a bench with no checks fails} -body {
    logic::calib_failures "SLOT_CYCLES 4 SEARCHES 3: 0 passed, 0 failed"
} -returnCodes error -result {calib_tb ran no checks}

# Model bench

test model-1 {failures of model_tb} -body {
    logic::model_failures "model_tb tests/cases/logic_code3.params: thresholds imply 3, noise 0 e
searches rounded down 0, up 0, ties 0
model_tb tests/cases/logic_code3.params: 379 checks, 20 failed"
} -result 20

test model-2 {the summary line, not the opening line, is read} -body {
    logic::model_failures "model_tb x.params: thresholds imply 3, noise 0 e"
} -returnCodes error -match glob -result {no model_tb summary line*}

test model-3 {a bench with no checks fails} -body {
    logic::model_failures "model_tb x.params: 0 checks, 0 failed"
} -returnCodes error -result {model_tb ran no checks}

# Exit status against the count

test counted-1 {failures counted by a bench that stopped with an error stand} -body {
    logic::counted 1 "SLOT_CYCLES 4 SEARCHES 3: 1000 passed, 3 failed" logic::calib_failures x.log
} -result 3

test counted-2 {an error exit with no failure counted fails} -body {
    logic::counted 1 "SLOT_CYCLES 4 SEARCHES 3: 1000 passed, 0 failed" logic::calib_failures x.log
} -returnCodes error -match glob -result {the bench exited with an error*}

test counted-3 {a missing count names the log} -body {
    logic::counted 0 "" logic::reset_unknown reset.log
} -returnCodes error -result {no unknown outputs line in the bench's output, see reset.log}

# Compile

test compile-1 {a source that does not compile fails} -body {
    set source [makeFile "module broken (input logic a;\nendmodule" broken.sv]
    logic::compile [file join $scratch broken.log] [file join $scratch broken.vvp] $source
} -cleanup {
    file delete -force [file join $scratch broken.log] [file join $scratch broken.vvp]
} -returnCodes error -match glob -result {compile failed*}

test compile-2 {a missing tool fails} -body {
    logic::run [file join $scratch missing.log] no-such-simulator-here -V
} -cleanup {
    file delete -force [file join $scratch missing.log]
} -returnCodes error -match glob -result {no-such-simulator-here did not run*}

cleanupTests
file delete -force $scratch
