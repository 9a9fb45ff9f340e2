# Tests of scripts/flow.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts flow.tcl]
set cases [file normalize [file join $here .. cases]]

proc case_text {name} {
    flow::read_file [file join $::cases $name]
}

# Routing and antennas

test route-1 {the router's last count, not its first} -body {
    flow::route_violations [case_text flow_route.log]
} -result 0

test route-2 {a last count above an earlier zero} -body {
    flow::route_violations "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0199\]   Number of violations = 12."
} -result 12

test route-3 {a log without a count fails} -body {
    flow::route_violations "\[INFO DRT-0198\] Complete detail routing."
} -returnCodes error -result {no routing violation count in the route log}

test antenna-1 {no antenna violations in the excerpt} -body {
    flow::antenna_violations [case_text flow_route.log]
} -result 0

test antenna-2 {net and pin counts add, the last check counting} -body {
    flow::antenna_violations "\[INFO ANT-0002\] Found 9 net violations.
\[INFO ANT-0001\] Found 9 pin violations.
\[INFO ANT-0002\] Found 2 net violations.
\[INFO ANT-0001\] Found 3 pin violations."
} -result 5

test antenna-3 {a missing pin count fails} -body {
    flow::antenna_violations "\[INFO ANT-0002\] Found 0 net violations."
} -returnCodes error -result {no antenna pin count in the route log}

# DRC

test drc-1 {one violation an item} -body {
    flow::drc_violations [case_text flow_drc.lyrdb]
} -result 3

test drc-2 {a clean report} -body {
    flow::drc_violations "<report-database>\n <items>\n </items>\n</report-database>\n"
} -result 0

test drc-3 {a report cut short fails} -body {
    set text [case_text flow_drc.lyrdb]
    flow::drc_violations [string range $text 0 [expr {[string length $text] / 2}]]
} -returnCodes error -result {the DRC report is not a complete report database}

test drc-4 {an empty file fails} -body {
    flow::drc_violations ""
} -returnCodes error -result {the DRC report is not a complete report database}

# Slack

test slack-1 {hold slack at the fast corner} -body {
    flow::slack [case_text flow_sta_fast.log] hold
} -result 0.245

test slack-2 {setup slack is read from its own line} -body {
    flow::slack [case_text flow_sta_fast.log] setup
} -result 59.746

test slack-3 {a negative slack keeps its sign} -body {
    flow::slack "worst setup slack 1.500\nworst hold slack -0.031" hold
} -result -0.031

test slack-4 {a missing line fails} -body {
    flow::slack "worst setup slack 1.500" hold
} -returnCodes error -result {expected one worst hold slack line, found 0}

test slack-5 {a garbled value fails} -body {
    flow::slack "worst hold slack 0.2.4" hold
} -returnCodes error -result {worst hold slack '0.2.4' is not a number}

test slack-6 {an untimed design fails} -body {
    flow::slack "worst setup slack 1000000000000000019884624838656.000" setup
} -returnCodes error -match glob -result {worst setup slack *: nothing was timed}

test slack-7 {two lines fail} -body {
    flow::slack "worst hold slack 0.2\nworst hold slack 0.3" hold
} -returnCodes error -result {expected one worst hold slack line, found 2}

# Files

test file-1 {a missing report fails} -body {
    flow::read_file [file join $cases no_such_report.log]
} -returnCodes error -match glob -result {missing *no_such_report.log}

cleanupTests
