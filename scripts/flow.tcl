#!/usr/bin/env tclsh
# Stock OpenROAD flow of the calibration logic (flow/run.sh) and its violations and slacks

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # a slack this large means that no path was timed
    variable slack_limit_ns 1e6
}

# Report parsing. Every count or slack must be found, and found as a number.

# detailed routing: the last count that the router printed
proc flow::route_violations {text} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $text]
    if {[llength $counts] == 0} {
        error "no routing violation count in the route log"
    }
    return [lindex $counts end]
}

# antennas: the last check's net and pin counts
proc flow::antenna_violations {text} {
    set total 0
    foreach {kind code} {net ANT-0002 pin ANT-0001} {
        set counts [regexp -all -inline -line "\\\[INFO $code\\\] Found (\\d+) $kind violations\\." $text]
        if {[llength $counts] == 0} {
            error "no antenna $kind count in the route log"
        }
        incr total [lindex $counts end]
    }
    return $total
}

# KLayout's report database: one item a violation
proc flow::drc_violations {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "the DRC report is not a complete report database"
    }
    return [regexp -all {<item>} $text]
}

# OpenSTA, as flow/sta.tcl prints it: kind is setup or hold
proc flow::slack {text kind} {
    variable slack_limit_ns
    set pattern "^worst $kind slack (\\S+)\$"
    set count [regexp -all -line -- $pattern $text]
    if {$count != 1} {
        error "expected one worst $kind slack line, found $count"
    }
    regexp -line -- $pattern $text -> value
    if {![string is double -strict $value]} {
        error "worst $kind slack '$value' is not a number"
    }
    if {abs($value) >= $slack_limit_ns} {
        error "worst $kind slack $value: nothing was timed"
    }
    return $value
}

proc flow::read_file {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc flow::main {arguments} {
    variable root

    if {[llength $arguments] > 1} {
        error "usage: flow.tcl ?RUN_FOLDER? (default \$SIGNOFF_DIR)"
    }
    if {[llength $arguments] == 1} {
        set dir [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        error "no run folder: give one or set SIGNOFF_DIR"
    }
    file mkdir $dir
    set work [file join [file normalize $dir] flow]

    # bash's own time gives the CPU of the whole flow, children included
    set ::env(FLOW_WORK) $work
    set ::env(TIMEFORMAT) {flow time: %3U s user, %3S s system, %3R s wall}
    if {[catch {exec bash -c {time bash "$0"} [file join $root flow run.sh] 2>@1} output]} {
        error "flow/run.sh failed: $output"
    }
    puts $output

    set route [read_file [file join $work route.log]]
    set routing [route_violations $route]
    set antennas [antenna_violations $route]
    set drc [drc_violations [read_file [file join $work drc.lyrdb]]]
    puts "routing $routing, DRC $drc, antenna $antennas violations"

    set setup [slack [read_file [file join $work sta_slow.log]] setup]
    set hold [slack [read_file [file join $work sta_fast.log]] hold]

    puts "violations = [expr {$routing + $drc + $antennas}]"
    puts "setup_slack_slow_ns = $setup"
    puts "hold_slack_fast_ns = $hold"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow.tcl: $message"
        exit 1
    }
}
