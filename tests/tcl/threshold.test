# Tests of scripts/threshold.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts threshold.tcl]
set cases [file normalize [file join $here .. cases]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] threshold-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc output_values {text} {
    set values [dict create]
    foreach line [split [string trim $text] \n] {
        lassign $line name - value
        dict set values $name $value
    }
    return $values
}

# Project root and run folder as a command bench sees them
set root [makeDirectory root]
file mkdir [file join $root ip]
foreach name {pixel.sp core.sp} {
    close [open [file join $root ip $name] w]
}
set run_dir [makeDirectory run]
set work [makeDirectory work]
set header [makeFile "* header" header.sp]
set cells [makeFile "* cells" cells.sp]

proc bench_environment {} {
    set ::saved_directory [pwd]
    array set ::saved_environment [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) $::header
    set ::env(SIGNOFF_NETLIST) $::cells
    set ::env(SIGNOFF_DIR) $::run_dir
    set ::env(SIGNOFF_VDD) 1.2
    cd $::root
}

proc restore_environment {} {
    cd $::saved_directory
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env [array get ::saved_environment]
    array unset ::saved_environment
}

# Synthetic trial in wrdata layout: din gets 16 uV/e from 200 to 220 ns, back to baseline
# by 400 ns, and hit rises at 232 ns when the trial fires. A drift is the change of din
# over 200 ns, and gain_slope makes the gain depend on the charge.
proc write_trial {path fired electrons offset {drift 0}} {
    set gain [expr {16e-6 * (1 + $::gain_slope * ($electrons - 1500))}]
    set channel [open $path w]
    for {set ns 0} {$ns <= 600} {incr ns 2} {
        set t [expr {$ns * 1e-9}]
        if {$ns <= 200} {
            set pulse 0.0
        } elseif {$ns <= 220} {
            set pulse [expr {($ns - 200) / 20.0}]
        } elseif {$ns <= 400} {
            set pulse [expr {(400 - $ns) / 180.0}]
        } else {
            set pulse 0.0
        }
        set din [expr {0.6 + $drift * $ns / 200.0 + $gain * $electrons * $pulse}]
        set hit [expr {$fired && $ns >= 232 ? 1.2 : 0.0}]
        puts $channel [format "%.10e %.10e %.10e %.10e %.10e %.10e" \
            $t $din $t [expr {0.6 + $offset}] $t $hit]
    }
    close $channel
}

# Replaces ngspice in threshold::run for the search deck: runs its bisections against a pixel
# that fires from 1500 e at code 3, 62.5 e less a code, writes each trial's file and logs the
# trials after the offsets in offsets_log, as the deck's echo lines do.
proc stub_run {setup name text {outputs {}}} {
    if {![regexp {^threshold searches at codes ([0-9, ]+)\n} $text -> codes]
            || ![regexp {\nset low = (\S+)\n} $text -> low]
            || ![regexp {\nset high = (\S+)\n} $text -> high]
            || ![regexp {\nwhile \$step lt (\d+)\n} $text -> steps]} {
        error "stub: not a search deck"
    }
    set log [meas::read_file $::offsets_log]
    foreach code [split [string map {" " ""} $codes] ,] {
        set lower $low
        set upper $high
        for {set step 0} {$step < $steps} {incr step} {
            set electrons [expr {($lower + $upper) / 2.0}]
            set fired [expr {$electrons >= 1500 + 62.5 * (3 - $code)}]
            lappend ::stub_calls [list $code [format %.2f $electrons]]
            write_trial [file join [dict get $setup dir] trial_c${code}_$step] $fired \
                $electrons [expr {0.025 - 0.001 * $code}]
            append log [format "trial_c%d %d %.6g %d\n" $code $step $electrons $fired]
            if {$fired} {set upper $electrons} else {set lower $electrons}
        }
    }
    set path [file join [dict get $setup dir] $name.log]
    set channel [open $path w]
    puts -nonewline $channel $log
    close $channel
    return $path
}

set gain_slope 0

proc use_stub {log} {
    set ::offsets_log $log
    set ::stub_calls {}
    rename threshold::run threshold::real_run
    proc threshold::run {setup name text {outputs {}}} {
        stub_run $setup $name $text $outputs
    }
}

proc drop_stub {} {
    rename threshold::run {}
    rename threshold::real_run threshold::run
}

proc capture_main {arguments} {
    set path [file join $::work main.out]
    set channel [open $path w]
    set saved [dup_stdout $channel]
    try {
        threshold::main $arguments
    } finally {
        restore_stdout $saved
        close $channel
    }
    meas::read_file $path
}

# Sends stdout to a file for the duration of one call.
proc dup_stdout {channel} {
    rename ::puts ::real_puts
    set ::capture $channel
    proc ::puts {args} {
        if {[llength $args] == 1} {
            ::real_puts $::capture [lindex $args 0]
        } else {
            ::real_puts {*}$args
        }
    }
}

proc restore_stdout {saved} {
    rename ::puts {}
    rename ::real_puts ::puts
}

# options

test options-1.1 {defaults} -body {
    threshold::options {}
} -result {code 3 all 0 low 1000 high 2200 steps 7}

test options-1.2 {every option} -body {
    threshold::options {-all -code 5 -low 900 -high 2400 -steps 10}
} -result {code 5 all 1 low 900 high 2400 steps 10}

test options-2.1 {unknown option} -body {
    threshold::options {-cod 3}
} -returnCodes error -match glob -result {unknown option '-cod'*}

test options-2.2 {missing value} -body {
    threshold::options {-code}
} -returnCodes error -result {option -code needs a value}

test options-2.3 {code out of range} -body {
    threshold::options {-code 8}
} -returnCodes error -result {code '8' is not 0 to 7}

test options-2.4 {zero steps} -body {
    threshold::options {-steps 0}
} -returnCodes error -match glob -result {*not a positive count}

test options-2.5 {garbled bound} -body {
    threshold::options {-low 800e}
} -returnCodes error -match glob -result {*'800e' is not a number}

# setup

test setup-1.1 {paths from the environment and the project root} -setup bench_environment -body {
    set setup [threshold::setup]
    list [dict get $setup header] [dict get $setup pixel] [dict get $setup core] \
        [dict get $setup dir] [dict get $setup vdd]
} -cleanup restore_environment -result [list $header [file join $root ip pixel.sp] \
    [file join $root ip core.sp] $run_dir 1.2]

test setup-2.1 {missing variable} -setup bench_environment -body {
    unset ::env(SIGNOFF_NETLIST)
    threshold::setup
} -cleanup restore_environment -returnCodes error -result {SIGNOFF_NETLIST is not set}

test setup-2.2 {garbled supply} -setup bench_environment -body {
    set ::env(SIGNOFF_VDD) 1.2V
    threshold::setup
} -cleanup restore_environment -returnCodes error -match glob -result {*'1.2V' is not a number}

test setup-2.3 {missing pixel} -setup bench_environment -body {
    cd $::scratch
    threshold::setup
} -cleanup restore_environment -returnCodes error -match glob -result {cannot read */ip/pixel.sp}

test setup-2.4 {missing run folder} -setup bench_environment -body {
    set ::env(SIGNOFF_DIR) [file join $::scratch no_such_run]
    threshold::setup
} -cleanup restore_environment -returnCodes error -match glob -result {run folder * does not exist}

# code_bits

test code_bits-1.1 {code 1 and code 4 are not swapped} -body {
    list [threshold::code_bits 1] [threshold::code_bits 4]
} -result {{0 0 1} {1 0 0}}

test code_bits-1.2 {code 6} -body {
    threshold::code_bits 6
} -result {1 1 0}

test code_bits-2.1 {negative code} -body {
    threshold::code_bits -1
} -returnCodes error -result {code '-1' is not 0 to 7}

test code_bits-2.2 {garbled code} -body {
    threshold::code_bits three
} -returnCodes error -result {code 'three' is not 0 to 7}

# decks

set deck_setup [dict create header /h.sp netlist /n.sp pixel /ip/pixel.sp core /ip/core.sp dir /run vdd 1.2]

test netlist-1.1 {includes in order, code 4 on its lines} -body {
    set text [threshold::netlist $deck_setup 4 0.1]
    list [regexp -all -inline {\.include \S+} $text] \
        [regexp -all -inline {vcode. code.s 0 \S+} $text]
} -result {{{.include /h.sp} {.include /n.sp} {.include /ip/pixel.sp} {.include /ip/core.sp}}\
 {{vcode2 code2s 0 {vdd}} {vcode1 code1s 0 0} {vcode0 code0s 0 0}}}

test netlist-1.2 {fixture lines} -body {
    set text [threshold::netlist $deck_setup 1 0.120154]
    set found {}
    foreach line {
        "vsup vdd 0 {vdd}" "ib vdd ibias 1u" "vcalsrc vcals 0 0.120154" "rcal vcals vcal 1k"
        "cdet pad 0 200f" "ileak pad 0 1n" "vcode0 code0s 0 {vdd}"
        "vinj injs 0 pwl(0 0 2e-07 0 2.01e-07 {vdd} 8e-07 {vdd} 8.01e-07 0)"
        "rinj injs inj 1k" "vrst rsts 0 {vdd}" "rrst rsts rst_n 1k"
        "xpix vdd 0 ibias vcal pad inj rst_n code2 code1 code0 hit pixel"
        "chit hit 0 5f" ".options method=gear reltol=1e-4"
    } {
        lappend found [expr {$line in [split $text \n]}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test netlist-2.1 {code out of range} -body {
    threshold::netlist $deck_setup 9 0.1
} -returnCodes error -result {code '9' is not 0 to 7}

test search_deck-1.1 {one operating point for the eight taps, then seven trials at code 3} -body {
    set lines [split [threshold::search_deck $deck_setup [threshold::options {}] 3] \n]
    list [lindex $lines 0] [llength [lsearch -all $lines op]] \
        [lsearch -inline $lines "let voff_c5 = *"] \
        [lsearch -all -inline $lines "alter vcode*"] \
        [lsearch -inline $lines "set low = *"] [lsearch -inline $lines "set high = *"] \
        [lsearch -inline $lines "while *"] [string trim [lsearch -inline $lines "*tran 1n *"]] \
        [string trim [lsearch -inline $lines "*wrdata *"]] [lsearch -inline $lines "set num_threads=1"]
} -result {{threshold searches at codes 3} 1 {let voff_c5 = v(xpix.xtrim.t5) - v(xpix.din)}\
 {{alter vcode2 dc = 0} {alter vcode1 dc = 1.2} {alter vcode0 dc = 1.2}}\
 {set low = 1000} {set high = 2200} {while $step lt 7} {tran 1n 6e-07 0 2n}\
 {wrdata trial_c3_$step v(xpix.din) v(xpix.dref) v(hit)} {set num_threads=1}}

test search_deck-1.2 {every code in order, code 6 at the supply of the corner} -body {
    set setup [dict replace $deck_setup vdd 1.08]
    set lines [split [threshold::search_deck $setup [threshold::options {-all -code 5}] {5 6 0}] \n]
    set first [lsearch $lines "*trial_c6 *"]
    list [lindex $lines 0] [llength [lsearch -all $lines "while *"]] \
        [lrange [lsearch -all -inline $lines "alter vcode*"] 3 5] \
        [string trim [lsearch -inline $lines "*fired = hit_max gt*"]]
} -result {{threshold searches at codes 5, 6, 0} 3 {{alter vcode2 dc = 1.08} {alter vcode1 dc = 1.08} {alter vcode0 dc = 0}}\
 {let fired = hit_max gt 0.54}}

test search_deck-2.1 {code out of range} -body {
    threshold::search_deck $deck_setup [threshold::options {}] {3 8}
} -returnCodes error -result {code '8' is not 0 to 7}

# child_cpu

test child_cpu-1.1 {children's user and system time, not the shell's} -body {
    threshold::child_cpu "0m9.000000s 0m9.000000s\n1m2.500000s 0m0.250000s\n"
} -result 62.75

test child_cpu-2.1 {one line only} -body {
    threshold::child_cpu "0m0.010000s 0m0.000000s\n"
} -returnCodes error -match glob -result {cannot read CPU times*}

test child_cpu-2.2 {empty} -body {
    threshold::child_cpu ""
} -returnCodes error -match glob -result {cannot read CPU times*}

# check_log

test check_log-1.1 {warnings and gmin stepping pass} -body {
    threshold::check_log [file join $cases ngspice_clean.log]
} -result {}

foreach {number line} {
    1 "Error: unknown subckt: xbad a b nosuchcell"
    2 "doAnalyses: TRAN:  Timestep too small; time = 2.5e-07, timestep = 1.25e-22: trouble with node \"xpix.din\""
    3 "run simulation(s) aborted"
    4 "Note: Transient op started"
    5 "ERROR: fatal error in ngspice, exit(1)"
} {
    test check_log-2.$number "failure: $line" -body {
        set path [makeFile "Circuit: test\n$line\nNote: Simulation executed from .control section\n" bad.log]
        list [catch {threshold::check_log $path} message] [string match "*: ngspice reports *" $message] \
            [expr {[string first $line $message] >= 0}]
    } -result {1 1 1}
}

test check_log-2.6 {missing log} -body {
    threshold::check_log [file join $scratch no_such.log]
} -returnCodes error -match glob -result {cannot read*}

# run

test run-1.1 {a small deck through ngspice} -body {
    set setup [dict create dir $run_dir]
    set log [threshold::run $setup divider \
        "divider\nv1 in 0 1\nr1 in out 3k\nr2 out 0 1k\n.control\nop\nlet vout = v(out)\nprint vout\n.endc\n.end\n"]
    list [file tail $log] [near [dict get [meas::read_values $log vout] vout] 0.25 1e-6]
} -result {divider.log 1}

test run-1.2 {CPU time is counted} -body {
    set threshold::cpu_s 0.0
    set setup [dict create dir $run_dir]
    threshold::run $setup rc "rc\nv1 in 0 sin(0 1 1meg)\nr1 in out 1k\nc1 out 0 1n\n.control\ntran 1n 200u 0 1n\n.endc\n.end\n"
    expr {$threshold::cpu_s > 0.01 && $threshold::cpu_s < 60}
} -result 1

test run-2.1 {ngspice error} -body {
    set setup [dict create dir $run_dir]
    threshold::run $setup broken "broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result {*broken.log: ngspice reports an error: *unknown subckt*}

test run-2.2 {time-out} -body {
    set setup [dict create dir $run_dir]
    set threshold::run_limit_s 1
    threshold::run $setup slow "slow\nv1 in 0 sin(0 1 1meg)\nr1 in out 1k\nc1 out 0 1n\n.control\ntran 1p 1\n.endc\n.end\n"
} -cleanup {
    set threshold::run_limit_s 300
} -returnCodes error -match glob -result {*slow.sp: ngspice timed out after 1 s}

test run-2.3 {stale output is removed before the run} -body {
    set setup [dict create dir $run_dir]
    set stale [makeFile "1 2" stale.dat $run_dir]
    threshold::run $setup quiet "quiet\nr1 a 0 1k\n.control\nop\n.endc\n.end\n" [list $stale]
    file exists $stale
} -result 0

# trial_result

test trial_result-1.1 {known trial: fires, 16 uV/e, offset dref - din} -body {
    set result [threshold::trial_result [meas::read_wrdata [file join $cases trial_fire.dat]] 1.2 1500]
    list [dict get $result fired] [near [dict get $result gain] 16e-6 1e-12] \
        [near [dict get $result offset] 0.02 1e-12]
} -result {1 1 1}

test trial_result-1.2 {hit stays low} -body {
    write_trial [file join $work quiet.dat] 0 1500 0.02
    dict get [threshold::trial_result [meas::read_wrdata [file join $work quiet.dat]] 1.2 1500] fired
} -result 0

test trial_result-1.3 {hit edge after the window does not count} -body {
    lassign [meas::read_wrdata [file join $cases trial_fire.dat]] t din - dref - hit
    set late [lrepeat [llength $t] 0.0]
    lappend t 7e-7
    lappend din [lindex $din end]
    lappend dref [lindex $dref end]
    lappend late 1.2
    dict get [threshold::trial_result [list $t $din $t $dref $t $late] 1.2 1500] fired
} -result 0

test trial_result-1.4 {0.15 mV of drift before the injection passes} -body {
    write_trial [file join $work drift.dat] 1 1500 0.02 0.15e-3
    dict get [threshold::trial_result [meas::read_wrdata [file join $work drift.dat]] 1.2 1500] fired
} -result 1

test trial_result-2.1 {0.25 mV of drift before the injection fails} -body {
    write_trial [file join $work drift.dat] 1 1500 0.02 0.25e-3
    threshold::trial_result [meas::read_wrdata [file join $work drift.dat]] 1.2 1500
} -returnCodes error -match glob -result {din moves 0.2?? mV in the 200 ns before the injection}

test trial_result-2.2 {hit high before the injection} -body {
    lassign [meas::read_wrdata [file join $cases trial_fire.dat]] t din - dref - hit
    threshold::trial_result [list $t $din $t $dref $t [lrepeat [llength $t] 1.2]] 1.2 1500
} -returnCodes error -result {hit is high before the injection}

test trial_result-2.3 {din falls instead of rising} -body {
    lassign [meas::read_wrdata [file join $cases trial_fire.dat]] t din - dref - hit
    set falling [lmap value $din {expr {1.2 - $value}}]
    threshold::trial_result [list $t $falling $t $dref $t $hit] 1.2 1500
} -returnCodes error -result {din does not rise after the injection}

test trial_result-2.4 {missing column} -body {
    lassign [meas::read_wrdata [file join $cases trial_fire.dat]] t din - dref
    threshold::trial_result [list $t $din $t $dref] 1.2 1500
} -returnCodes error -result {trial data has 4 columns, not 6}

# offsets, estimates, mean_step

test offsets-1.1 {eight offsets in code order} -body {
    threshold::offsets [file join $cases offsets.log]
} -result {2.5000000000e-02 2.4000000000e-02 2.3000000000e-02 2.2000000000e-02\
 2.1000000000e-02 2.0000000000e-02 1.9000000000e-02 1.8000000000e-02}

test offsets-2.1 {a code missing from the log} -body {
    threshold::offsets [makeFile "voff_c0 = 0.025\nvoff_c1 = 0.024\n" short.log]
} -returnCodes error -match glob -result {*no value for 'voff_c2'}

set offsets {0.025 0.024 0.023 0.022 0.021 0.020 0.019 0.018}

test estimates-1.1 {1 mV a code at 16 uV/e is 62.5 e a code about code 3} -body {
    lmap value [threshold::estimates 1500 3 $offsets 16e-6] {format %.2f $value}
} -result {1687.50 1625.00 1562.50 1500.00 1437.50 1375.00 1312.50 1250.00}

test estimates-1.2 {the same pixel bisected at code 7} -body {
    lmap value [threshold::estimates 1250 7 $offsets 16e-6] {format %.2f $value}
} -result {1687.50 1625.00 1562.50 1500.00 1437.50 1375.00 1312.50 1250.00}

test estimates-1.3 {the same pixel bisected at code 0} -body {
    lmap value [threshold::estimates 1687.5 0 $offsets 16e-6] {format %.2f $value}
} -result {1687.50 1625.00 1562.50 1500.00 1437.50 1375.00 1312.50 1250.00}

test estimates-2.1 {gain not positive} -body {
    threshold::estimates 1500 3 $offsets -16e-6
} -returnCodes error -result {gain -16e-6 is not positive}

test estimates-2.2 {seven offsets} -body {
    threshold::estimates 1500 3 [lrange $offsets 0 6] 16e-6
} -returnCodes error -result {7 offsets, not 8}

test estimates-2.3 {garbled offset} -body {
    threshold::estimates 1500 3 [lreplace $offsets 2 2 nan] 16e-6
} -returnCodes error -match glob -result {*'nan' is not a number}

test estimates-2.4 {code out of range} -body {
    threshold::estimates 1500 8 $offsets 16e-6
} -returnCodes error -result {code '8' is not 0 to 7}

test mean_step-1.1 {falling thresholds give a positive step} -body {
    threshold::mean_step {1687.5 1625 1562.5 1500 1437.5 1375 1312.5 1250}
} -result 62.5

test mean_step-1.2 {rising thresholds give a negative step} -body {
    threshold::mean_step {1250 1312.5 1375 1437.5 1500 1562.5 1625 1687.5}
} -result -62.5

test mean_step-2.1 {one code has no step} -body {
    threshold::mean_step {1500}
} -returnCodes error -match glob -result {*empty list}

# report

test report-1.1 {name = number} -body {
    threshold::report thr_c0 1687.5
} -output "thr_c0 = 1687.50\n"

test report-1.2 {digits} -body {
    threshold::report gain_uv_per_e 16 4
} -output "gain_uv_per_e = 16.0000\n"

test report-2.1 {garbled value} -body {
    threshold::report thr_c0 1687.5e
} -returnCodes error -match glob -result {expected floating-point number*}

# trimmed

test trimmed-1.1 {smallest code below 1500 e} -body {
    threshold::trimmed {1687.5 1625 1562.5 1500 1437.5 1375 1312.5 1250}
} -result {4 1437.5}

test trimmed-1.2 {every code below 1500 e keeps code 0} -body {
    threshold::trimmed {1490 1480 1470 1460 1450 1440 1430 1420}
} -result {0 1490}

test trimmed-1.3 {no code below 1500 e ends at code 7} -body {
    threshold::trimmed {1900 1880 1860 1840 1820 1800 1780 1760}
} -result {7 1760}

test trimmed-1.4 {a threshold out of order: the smallest code below wins, not the lowest threshold} -body {
    threshold::trimmed {1600 1550 1499 1520 1440 1380 1320 1260}
} -result {2 1499}

test trimmed-2.1 {seven thresholds} -body {
    threshold::trimmed {1600 1550 1499 1520 1440 1380 1320}
} -returnCodes error -result {7 thresholds, not 8}

test trimmed-2.2 {garbled threshold} -body {
    threshold::trimmed {1600 1550 1499 1520 1440 1380 1320 12x0}
} -returnCodes error -match glob -result {*'12x0' is not a number}

# logged_trials and fires

test logged_trials-1.1 {trial lines of one code only} -body {
    threshold::logged_trials [makeFile "voff_c0 = 0.025\ntrial_c3 0 1600 1\ntrial_c4 0 1600 1\ntrial_c3 1 1300 0\n" \
        logged.log] 3
} -result {{0 1600 1} {1 1300 0}}

test logged_trials-2.1 {garbled trial line} -body {
    threshold::logged_trials [makeFile "trial_c3 0 16O0 1\n" garbled.log] 3
} -returnCodes error -match glob -result {trial_c3: '16O0' is not a number}

set fires_setup [dict create dir $work vdd 1.2 header /h.sp netlist /n.sp pixel /p.sp core /c.sp]

test fires-1.1 {the trial's file decides, and agrees with the log} -body {
    set threshold::trial_count 0
    write_trial [file join $work trial_c3_0] 1 1510 0.022
    write_trial [file join $work trial_c3_1] 0 1490 0.022
    list [threshold::fires $fires_setup 3 {{0 1510 1} {1 1490 0}} 1510] \
        [threshold::fires $fires_setup 3 {{0 1510 1} {1 1490 0}} 1490] $threshold::trial_count
} -result {1 0 2}

test fires-2.1 {data from a run that stopped early} -body {
    set threshold::trial_count 0
    set channel [open [file join $work trial_c3_0] w]
    puts $channel "0 0.6 0 0.62 0"
    close $channel
    threshold::fires $fires_setup 3 {{0 1500 1}} 1500
} -returnCodes error -result {trial_c3_0 (1500.0 e at code 3): trial data has 5 columns, not 6}

test fires-2.2 {trial that cannot be judged names its file} -body {
    set threshold::trial_count 0
    write_trial [file join $work trial_c3_0] 1 1500 0.022 1e-3
    threshold::fires $fires_setup 3 {{0 1500 1}} 1500
} -returnCodes error -match glob -result {trial_c3_0 (1500.0 e at code 3): din moves *}

test fires-2.3 {ngspice's decision and the waveforms disagree} -body {
    set threshold::trial_count 0
    write_trial [file join $work trial_c3_0] 0 1500 0.022
    threshold::fires $fires_setup 3 {{0 1500 1}} 1500
} -returnCodes error -result {trial_c3_0: ngspice decided 1, the waveforms say 0}

test fires-2.4 {ngspice ran another charge} -body {
    set threshold::trial_count 0
    write_trial [file join $work trial_c3_0] 1 1500 0.022
    threshold::fires $fires_setup 3 {{0 1510 1}} 1500
} -returnCodes error -result {trial_c3_0: ngspice ran 1510.00 e where the replay expects 1500.00 e}

test fires-2.5 {a trial missing from the log} -body {
    set threshold::trial_count 1
    threshold::fires $fires_setup 3 {{0 1500 1}} 1500
} -returnCodes error -result {trial_c3_1: ngspice logged no trial 1 at code 3}

# by_transient against the stub

# Seven steps from 1000 to 2200 e end in the bracket 1496.875 to 1506.25 e; the last trial
# that fires is at 1506.25 e, where the stub's gain is 16.01 uV/e.
test by_transient-1.1 {bisected threshold and the gain of the last firing trial} -setup {
    use_stub [file join $cases offsets.log]
    set gain_slope 1e-4
} -body {
    set options [threshold::options {}]
    set log [threshold::run $fires_setup search [threshold::search_deck $fires_setup $options 3]]
    set result [threshold::by_transient $fires_setup $options 3 $log]
    list [dict get $result threshold] [near [dict get $result gain] 16.01e-6 1e-9] \
        [near [dict get $result offset] 0.022 1e-9] [llength $::stub_calls]
} -cleanup {
    set gain_slope 0
    drop_stub
} -result {1501.5625 1 1 7}

test by_transient-2.1 {range that never fires} -setup {use_stub [file join $cases offsets.log]} -body {
    set options [threshold::options {-high 1400}]
    set log [threshold::run $fires_setup search [threshold::search_deck $fires_setup $options 3]]
    threshold::by_transient $fires_setup $options 3 $log
} -cleanup drop_stub -returnCodes error -result {code 3: never fired between 1000 and 1400 e\
 (last trial: 1396.9 e, din rose 22.350 mV)}

test by_transient-2.2 {range that fires at every trial} -setup {use_stub [file join $cases offsets.log]} -body {
    set options [threshold::options {-low 1600}]
    set log [threshold::run $fires_setup search [threshold::search_deck $fires_setup $options 3]]
    threshold::by_transient $fires_setup $options 3 $log
} -cleanup drop_stub -returnCodes error -result {code 3: fired at every trial between 1600 and 2200 e\
 (last trial: 1604.7 e, din rose 25.675 mV)}

test by_transient-2.3 {more trials logged than the replay uses} -setup {use_stub [file join $cases offsets.log]} -body {
    set options [threshold::options {}]
    set log [threshold::run $fires_setup search [threshold::search_deck $fires_setup $options 3]]
    set channel [open $log a]
    puts $channel "trial_c3 7 1500 1"
    close $channel
    threshold::by_transient $fires_setup $options 3 $log
} -cleanup drop_stub -returnCodes error -result {code 3: ngspice logged 8 trials, the replay used 7}

# main against the stub

test main-1.1 {one code bisected, the others from the offsets} -setup {
    bench_environment
    use_stub [file join $cases offsets.log]
    set threshold::cpu_s 0.0
} -body {
    threshold::main {}
} -cleanup {
    drop_stub
    restore_environment
} -output [join {
    "thr_c0 = 1689.06" "thr_c1 = 1626.56" "thr_c2 = 1564.06" "thr_c3 = 1501.56"
    "thr_c4 = 1439.06" "thr_c5 = 1376.56" "thr_c6 = 1314.06" "thr_c7 = 1251.56"
    "thr_raw_e = 1470.31" "thr_trim_e = 1439.06" "trim_code = 4"
    "step_e = 62.50" "gain_uv_per_e = 16.0000" "bisected_code = 3" "cpu_s = 0.00" ""
} \n]

test main-1.2 {every code bisected beside the estimates} -setup {
    bench_environment
    use_stub [file join $cases offsets.log]
} -body {
    set values [output_values [capture_main {-all -code 5}]]
    set checks {}
    for {set code 0} {$code < 8} {incr code} {
        lappend checks [near [dict get $values thr_c$code] [expr {1500 + 62.5 * (3 - $code)}] 7.1]
    }
    list $checks [expr {[dict get $values est_error_e] <= 14.1}] [dict get $values bisected_code] \
        [llength [lsort -unique [lmap call $::stub_calls {lindex $call 0}]]]
} -cleanup {
    drop_stub
    restore_environment
} -result {{1 1 1 1 1 1 1 1} 1 5 8}

test main-2.1 {operating point and transient disagree on the offset} -setup {
    bench_environment
    use_stub [makeFile [string map {2.2000000000e-02 2.2500000000e-02} \
        [meas::read_file [file join $cases offsets.log]]] shifted.log]
} -body {
    threshold::main {}
} -cleanup {
    drop_stub
    restore_environment
} -returnCodes error -result {offset at code 3 is 22.5000 mV in the operating point and 22.0000 mV in the transient}

cleanupTests
file delete -force $scratch
