# Tests of scripts/spread.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts spread.tcl]
set cases [file normalize [file join $here .. cases]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] spread-test-[pid]]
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

# Synthetic train in wrdata layout: slots start at 200 ns and every 400 ns after, din gets
# 16 uV/e in a triangle from the slot's edge (20 ns up, back by 180 ns more), and hit rises 32 ns
# after the counted (last) slot's edge when the trial fires. A drift is the change of din over
# the first 200 ns, and gain_slope makes the gain depend on the charge.
proc write_trial {path fired electrons offset slots {drift 0}} {
    set gain [expr {16e-6 * (1 + $::gain_slope * ($electrons - 1500))}]
    set counted [expr {200 + 400 * ($slots - 1)}]
    set channel [open $path w]
    for {set ns 0} {$ns <= $counted + 200} {incr ns 2} {
        set t [expr {$ns * 1e-9}]
        set pulse 0.0
        if {$ns > 200} {
            set into [expr {($ns - 200) % 400}]
            if {$into <= 20} {
                set pulse [expr {$into / 20.0}]
            } elseif {$into <= 200} {
                set pulse [expr {(200 - $into) / 180.0}]
            }
        }
        set din [expr {0.6 + $drift * min($ns, 200) / 200.0 + $gain * $electrons * $pulse}]
        set hit [expr {$fired && $ns >= $counted + 32 ? 1.2 : 0.0}]
        puts $channel [format "%.10e %.10e %.10e %.10e %.10e %.10e" \
            $t $din $t [expr {0.6 + $offset}] $t $hit]
    }
    close $channel
}

# Replaces ngspice in spread::run: runs the deck's bisections against a pixel that fires from
# 1500 e at code 3, 62.5 e less a code, and 40 e earlier in the first slot after a code change.
# It writes each trial's file and logs the trials after the offsets in offsets_log (and the noise,
# when the deck asks for it), as the deck's echo lines do.
proc stub_run {setup name text {outputs {}}} {
    if {![regexp {\nset low = (\S+)\n} $text -> low]
            || ![regexp {\nset high = (\S+)\n} $text -> high]
            || ![regexp {\nwhile \$step lt (\d+)\n} $text -> steps]} {
        error "stub: not a search deck"
    }
    set jobs [regexp -all -inline {echo "trial_(\w+)_c(\d) } $text]
    set stops [regexp -all -inline {tran 1n (\S+) 0 2n} $text]
    set log [meas::read_file $::offsets_log]
    if {[string match "*noise v(xpix.din,xpix.dref) ihit*" $text]} {
        append log "noise_margin_uv = $::stub_noise_uv\n"
    }
    foreach {- kind code} $jobs {- stop} $stops {
        set slots [expr {round(($stop - 4e-7) / 4e-7) + 1}]
        set threshold [expr {1500 + 62.5 * (3 - $code) - ($kind eq "first" ? 40 : 0)}]
        set lower $low
        set upper $high
        for {set step 0} {$step < $steps} {incr step} {
            set electrons [expr {($lower + $upper) / 2.0}]
            set fired [expr {$electrons >= $threshold}]
            lappend ::stub_calls [list $kind $code [format %.2f $electrons]]
            write_trial [file join [dict get $setup dir] trial_${kind}_c${code}_$step] $fired \
                $electrons [expr {0.025 - 0.001 * $code}] $slots
            append log [format "trial_%s_c%d %d %.6g %d\n" $kind $code $step $electrons $fired]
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
set stub_noise_uv 1600

proc use_stub {log} {
    set ::offsets_log $log
    set ::stub_calls {}
    rename spread::run spread::real_run
    proc spread::run {setup name text {outputs {}}} {
        stub_run $setup $name $text $outputs
    }
}

proc drop_stub {} {
    rename spread::run {}
    rename spread::real_run spread::run
}

proc capture_main {arguments} {
    set path [file join $::work main.out]
    set channel [open $path w]
    set saved [dup_stdout $channel]
    try {
        spread::main $arguments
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
    spread::options {}
} -result {code 3 all 0 memory 0 model 0 low 1000 high 2200 steps 7 slots 4 searches 3}

test options-1.2 {every option} -body {
    spread::options {-all -code 5 -low 900 -high 2400 -steps 10 -slots 3 -searches 4}
} -result {code 5 all 1 memory 0 model 0 low 900 high 2400 steps 10 slots 3 searches 4}

test options-1.3 {memory run} -body {
    spread::options {-memory -steps 9}
} -result {code 3 all 0 memory 1 model 0 low 1000 high 2200 steps 9 slots 4 searches 3}

test options-1.4 {model run} -body {
    dict get [spread::options {-model}] model
} -result 1

test options-2.1 {unknown option} -body {
    spread::options {-cod 3}
} -returnCodes error -match glob -result {unknown option '-cod'*}

test options-2.2 {missing value} -body {
    spread::options {-code}
} -returnCodes error -result {option -code needs a value}

test options-2.3 {code out of range} -body {
    spread::options {-code 8}
} -returnCodes error -result {code '8' is not 0 to 7}

test options-2.4 {zero steps} -body {
    spread::options {-steps 0}
} -returnCodes error -match glob -result {*not a positive count}

test options-2.5 {garbled bound} -body {
    spread::options {-low 800e}
} -returnCodes error -match glob -result {*'800e' is not a number}

test options-2.6 {both runs at once} -body {
    spread::options {-all -memory}
} -returnCodes error -result {-all, -memory and -model are separate runs}

test options-2.7 {the model run with the memory run} -body {
    spread::options {-model -memory}
} -returnCodes error -result {-all, -memory and -model are separate runs}

test options-2.8 {no searches} -body {
    spread::options {-searches 0}
} -returnCodes error -result {-searches '0' is not a positive count}

# setup

test setup-1.1 {paths from the environment and the project root, seed 1 without one} -setup bench_environment -body {
    set setup [spread::setup]
    list [dict get $setup header] [dict get $setup pixel] [dict get $setup core] \
        [dict get $setup dir] [dict get $setup vdd] [dict get $setup seed] [dict get $setup sample]
} -cleanup restore_environment -result [list $header [file join $root ip pixel.sp] \
    [file join $root ip core.sp] $run_dir 1.2 1 0]

test setup-1.2 {the sample's seed} -setup bench_environment -body {
    set ::env(SIGNOFF_SEED) 17
    dict filter [spread::setup] key seed sample
} -cleanup restore_environment -result {seed 17 sample 1}

test setup-1.3 {a drawn core in the cells' netlist keeps the schematic level out} -setup bench_environment -body {
    set before [dict get [spread::setup] levels]
    set ::env(SIGNOFF_NETLIST) [makeFile "* cells\n.SUBCKT core vdd vss in sfo\n.ends\n" drawn.sp]
    list $before [dict get [spread::setup] levels]
} -cleanup restore_environment -result {{pixel core} pixel}

test setup-2.1 {missing variable} -setup bench_environment -body {
    unset ::env(SIGNOFF_NETLIST)
    spread::setup
} -cleanup restore_environment -returnCodes error -result {SIGNOFF_NETLIST is not set}

test setup-2.2 {garbled supply} -setup bench_environment -body {
    set ::env(SIGNOFF_VDD) 1.2V
    spread::setup
} -cleanup restore_environment -returnCodes error -match glob -result {*'1.2V' is not a number}

test setup-2.3 {missing pixel} -setup bench_environment -body {
    cd $::scratch
    spread::setup
} -cleanup restore_environment -returnCodes error -match glob -result {cannot read */ip/pixel.sp}

test setup-2.4 {missing run folder} -setup bench_environment -body {
    set ::env(SIGNOFF_DIR) [file join $::scratch no_such_run]
    spread::setup
} -cleanup restore_environment -returnCodes error -match glob -result {run folder * does not exist}

test setup-2.5 {garbled seed} -setup bench_environment -body {
    set ::env(SIGNOFF_SEED) 1x
    spread::setup
} -cleanup restore_environment -returnCodes error -result {SIGNOFF_SEED '1x' is not a count}

# code_bits, far_code

test code_bits-1.1 {code 1 and code 4 are not swapped} -body {
    list [spread::code_bits 1] [spread::code_bits 4]
} -result {{0 0 1} {1 0 0}}

test code_bits-1.2 {code 6} -body {
    spread::code_bits 6
} -result {1 1 0}

test code_bits-2.1 {negative code} -body {
    spread::code_bits -1
} -returnCodes error -result {code '-1' is not 0 to 7}

test code_bits-2.2 {garbled code} -body {
    spread::code_bits three
} -returnCodes error -result {code 'three' is not 0 to 7}

test far_code-1.1 {four steps away, inside the range} -body {
    lmap code {0 3 4 7} {spread::far_code $code}
} -result {4 7 0 3}

# trains and decks

test slot_times-1.1 {400 ns apart from 200 ns} -body {
    lmap time [spread::slot_times 3] {format %.3g $time}
} -result {2e-07 6e-07 1e-06}

test job-1.1 {steady, first and fourth trains} -body {
    list [spread::job steady 3] [spread::job first 3] [spread::job fourth 4]
} -result {{kind steady code 3 from 3 slots 5} {kind first code 3 from 7 slots 5}\
 {kind fourth code 4 from 0 slots 8}}

test job-1.2 {the counted slot is the last} -body {
    lmap kind {steady fourth} {format %.3g [spread::counted_time [spread::job $kind 3]]}
} -result {1.8e-06 3e-06}

test job-1.3 {an isolated injection counts the train's first slot, from rest} -body {
    list [spread::job iso 5] [format %.3g [spread::counted_time [spread::job iso 5]]]
} -result {{kind iso code 5 from 5 slots 1} 2e-07}

test job-2.1 {unknown train} -body {
    spread::job second 3
} -returnCodes error -match glob -result {unknown train 'second'*}

test job-2.2 {code out of range} -body {
    spread::job steady 9
} -returnCodes error -result {code '9' is not 0 to 7}

set deck_setup [dict create header /h.sp netlist /n.sp pixel /ip/pixel.sp core /ip/core.sp dir /run vdd 1.2 seed 1 sample 0 levels {pixel core}]

test netlist-1.1 {includes in order, code lines stepping on the lead-in slot} -body {
    set text [spread::netlist $deck_setup]
    list [regexp -all -inline {\.include \S+} $text] \
        [regexp -all -inline {vcode2 code2s 0 pwl\([^)]*\)} $text]
} -result {{{.include /h.sp} {.include /n.sp} {.include /ip/pixel.sp} {.include /ip/core.sp}}\
 {{vcode2 code2s 0 pwl(0 {from2*vdd} 1.4e-06 {from2*vdd} 1.401e-06 {to2*vdd})}}}

test netlist-1.3 {no core include where the core is drawn} -body {
    regexp -all -inline {\.include \S+} [spread::netlist [dict replace $deck_setup levels pixel]]
} -result {{.include /h.sp} {.include /n.sp} {.include /ip/pixel.sp}}

test netlist-1.2 {fixture lines and an inj train of eight 200 ns slots} -body {
    set text [spread::netlist $deck_setup]
    set inj [lsearch -inline [split $text \n] "vinj *"]
    set found {}
    foreach line {
        "vsup vdd 0 {vdd}" "ib vdd ibias 1u" "vcalsrc vcals 0 0" "rcal vcals vcal 1k"
        "cdet pad 0 200f" "ileak pad 0 1n" "ihit pad 0 dc 0 ac 1"
        "rinj injs inj 1k" "vrst rsts 0 {vdd}" "rrst rsts rst_n 1k"
        "xpix vdd 0 ibias vcal pad inj rst_n code2 code1 code0 hit pixel"
        "chit hit 0 5f"
    } {
        lappend found [expr {$line in [split $text \n]}]
    }
    list $found [string range $inj 0 72] [regexp -all {\{vdd\}} $inj]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1} {vinj injs 0 pwl(0 0 2e-07 0 2.01e-07 {vdd} 4e-07 {vdd} 4.01e-07 0 6e-07 0}\
 16}

test search_deck-1.1 {one operating point and noise, then seven trials of a steady train at code 3} -body {
    set lines [split [spread::search_deck $deck_setup [spread::options {}] [list [spread::job steady 3]]] \n]
    list [lindex $lines 0] [llength [lsearch -all $lines op]] \
        [lsearch -inline $lines "let voff_c5 = *"] [lsearch -inline $lines "noise *"] \
        [lsearch -all -inline $lines "alterparam *"] \
        [lsearch -inline $lines "set low = *"] [lsearch -inline $lines "set high = *"] \
        [lsearch -inline $lines "while *"] [string trim [lsearch -inline $lines "*tran 1n *"]] \
        [string trim [lsearch -inline $lines "*meas tran hit_max*"]] \
        [string trim [lsearch -inline $lines "*wrdata *"]] [lsearch -inline $lines "set num_threads=1"]
} -result {{slot-train threshold searches} 1 {let voff_c5 = v(xpix.xtrim.t5) - v(xpix.din)}\
 {noise v(xpix.din,xpix.dref) ihit dec 20 1k 1g}\
 {{alterparam from2=0} {alterparam from1=1} {alterparam from0=1} {alterparam to2=0} {alterparam to1=1} {alterparam to0=1}}\
 {set low = 1000} {set high = 2200} {while $step lt 7} {tran 1n 2e-06 0 2n}\
 {meas tran hit_max max v(hit) from=1.8e-06 to=2e-06}\
 {wrdata trial_steady_c3_$step v(xpix.din) v(xpix.dref) v(hit)} {set num_threads=1}}

test search_deck-1.2 {a changed train from four codes away, at the supply of the corner, no noise} -body {
    set setup [dict replace $deck_setup vdd 1.08]
    set lines [split [spread::search_deck $setup [spread::options {}] [list [spread::job fourth 6]] 0] \n]
    list [llength [lsearch -all $lines "noise *"]] [lsearch -all -inline $lines "alterparam *"] \
        [string trim [lsearch -inline $lines "*tran 1n *"]] \
        [string trim [lsearch -inline $lines "*fired = hit_max gt*"]]
} -result {0 {{alterparam from2=0} {alterparam from1=1} {alterparam from0=0} {alterparam to2=1} {alterparam to1=1} {alterparam to0=0}}\
 {tran 1n 3.2e-06 0 2n} {let fired = hit_max gt 0.54}}

# child_cpu

test child_cpu-1.1 {children's user and system time, not the shell's} -body {
    spread::child_cpu "0m9.000000s 0m9.000000s\n1m2.500000s 0m0.250000s\n"
} -result 62.75

test child_cpu-2.1 {one line only} -body {
    spread::child_cpu "0m0.010000s 0m0.000000s\n"
} -returnCodes error -match glob -result {cannot read CPU times*}

test child_cpu-2.2 {empty} -body {
    spread::child_cpu ""
} -returnCodes error -match glob -result {cannot read CPU times*}

# check_log

test check_log-1.1 {warnings and gmin stepping pass} -body {
    spread::check_log [file join $cases ngspice_clean.log]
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
        list [catch {spread::check_log $path} message] [string match "*: ngspice reports *" $message] \
            [expr {[string first $line $message] >= 0}]
    } -result {1 1 1}
}

test check_log-2.6 {missing log} -body {
    spread::check_log [file join $scratch no_such.log]
} -returnCodes error -match glob -result {cannot read*}

# run

test run-1.1 {a small deck through ngspice} -body {
    set setup [dict create dir $run_dir]
    set log [spread::run $setup divider \
        "divider\nv1 in 0 1\nr1 in out 3k\nr2 out 0 1k\n.control\nop\nlet vout = v(out)\nprint vout\n.endc\n.end\n"]
    list [file tail $log] [near [dict get [meas::read_values $log vout] vout] 0.25 1e-6]
} -result {divider.log 1}

test run-1.2 {CPU time is counted} -body {
    set spread::cpu_s 0.0
    set setup [dict create dir $run_dir]
    spread::run $setup rc "rc\nv1 in 0 sin(0 1 1meg)\nr1 in out 1k\nc1 out 0 1n\n.control\ntran 1n 200u 0 1n\n.endc\n.end\n"
    expr {$spread::cpu_s > 0.01 && $spread::cpu_s < 60}
} -result 1

test run-2.1 {ngspice error} -body {
    set setup [dict create dir $run_dir]
    spread::run $setup broken "broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result {*broken.log: ngspice reports an error: *unknown subckt*}

test run-2.2 {time-out} -body {
    set setup [dict create dir $run_dir]
    set spread::run_limit_s 1
    spread::run $setup slow "slow\nv1 in 0 sin(0 1 1meg)\nr1 in out 1k\nc1 out 0 1n\n.control\ntran 1p 1\n.endc\n.end\n"
} -cleanup {
    set spread::run_limit_s 900
} -returnCodes error -match glob -result {*slow.sp: ngspice timed out after 1 s}

test run-2.3 {stale output is removed before the run} -body {
    set setup [dict create dir $run_dir]
    set stale [makeFile "1 2" stale.dat $run_dir]
    spread::run $setup quiet "quiet\nr1 a 0 1k\n.control\nop\n.endc\n.end\n" [list $stale]
    file exists $stale
} -result 0

# trial_result

test trial_result-1.1 {known trial: fires, 16 uV/e, offset dref - din} -body {
    set result [spread::trial_result [meas::read_wrdata [file join $cases trial_fire.dat]] 1.2 1500 250e-9]
    list [dict get $result fired] [near [dict get $result gain] 16e-6 1e-12] \
        [near [dict get $result offset] 0.02 1e-12]
} -result {1 1 1}

# A train that leaves din 4 uV/e below rest before the counted slot, whose pulse rises 16 uV/e
# from there while dref rises by a tenth of it: 16 - 4 - 1.6 = 10.4 uV/e from rest.
test trial_result-1.8 {gain from rest, through the train's offset and dref's share of the pulse} -body {
    set t {}; set din {}; set dref {}; set hit {}
    for {set ns 0} {$ns <= 2000} {incr ns 2} {
        set pulse [expr {$ns >= 1800 ? min(1.0, ($ns - 1800) / 20.0) : 0.0}]
        lappend t [expr {$ns * 1e-9}]
        lappend din [expr {0.6 - ($ns > 200 ? 4e-6 * 1500 : 0.0) + 16e-6 * 1500 * $pulse}]
        lappend dref [expr {0.62 + 1.6e-6 * 1500 * $pulse}]
        lappend hit [expr {$ns >= 1832 ? 1.2 : 0.0}]
    }
    set result [spread::trial_result [list $t $din $t $dref $t $hit] 1.2 1500 1.8e-6]
    list [dict get $result fired] [near [dict get $result gain] 10.4e-6 1e-10]
} -result {1 1}

test trial_result-1.2 {a train whose counted slot stays quiet} -body {
    write_trial [file join $work quiet.dat] 0 1500 0.02 5
    dict get [spread::trial_result [meas::read_wrdata [file join $work quiet.dat]] 1.2 1500 1.8e-6] fired
} -result 0

test trial_result-1.3 {a train that fires in its counted slot, gain from the slot's own edge} -body {
    write_trial [file join $work fire.dat] 1 1500 0.02 5
    set result [spread::trial_result [meas::read_wrdata [file join $work fire.dat]] 1.2 1500 1.8e-6]
    list [dict get $result fired] [near [dict get $result gain] 16e-6 1e-9]
} -result {1 1}

test trial_result-1.4 {hit edge after the window does not count} -body {
    lassign [meas::read_wrdata [file join $cases trial_fire.dat]] t din - dref - hit
    set late [lrepeat [llength $t] 0.0]
    lappend t 7e-7
    lappend din [lindex $din end]
    lappend dref [lindex $dref end]
    lappend late 1.2
    dict get [spread::trial_result [list $t $din $t $dref $t $late] 1.2 1500 250e-9] fired
} -result 0

test trial_result-1.5 {0.15 mV of drift before the first slot passes} -body {
    write_trial [file join $work drift.dat] 1 1500 0.02 5 0.15e-3
    dict get [spread::trial_result [meas::read_wrdata [file join $work drift.dat]] 1.2 1500 1.8e-6] fired
} -result 1

test trial_result-2.1 {0.25 mV of drift before the first slot fails} -body {
    write_trial [file join $work drift.dat] 1 1500 0.02 5 0.25e-3
    spread::trial_result [meas::read_wrdata [file join $work drift.dat]] 1.2 1500 1.8e-6
} -returnCodes error -match glob -result {din moves 0.2?? mV in the 200 ns before the first slot}

test trial_result-1.6 {hit still high from the slot before counts as fired} -body {
    lassign [meas::read_wrdata [file join $cases trial_fire.dat]] t din - dref - hit
    dict get [spread::trial_result [list $t $din $t $dref $t [lrepeat [llength $t] 1.2]] 1.2 1500 250e-9] fired
} -result 1

test trial_result-1.7 {hit high well before the counted slot but low at its start does not count} -body {
    lassign [meas::read_wrdata [file join $cases trial_fire.dat]] t din - dref - hit
    set early [lmap time $t {expr {$time < 200e-9 ? 1.2 : 0.0}}]
    dict get [spread::trial_result [list $t $din $t $dref $t $early] 1.2 1500 250e-9] fired
} -result 0

test trial_result-2.3 {din falls instead of rising} -body {
    lassign [meas::read_wrdata [file join $cases trial_fire.dat]] t din - dref - hit
    set falling [lmap value $din {expr {1.2 - $value}}]
    spread::trial_result [list $t $falling $t $dref $t $hit] 1.2 1500 250e-9
} -returnCodes error -result {din minus dref does not rise after the counted injection}

test trial_result-2.4 {missing column} -body {
    lassign [meas::read_wrdata [file join $cases trial_fire.dat]] t din - dref
    spread::trial_result [list $t $din $t $dref] 1.2 1500 250e-9
} -returnCodes error -result {trial data has 4 columns, not 6}

test trial_result-2.5 {data that stops before the window closes} -body {
    write_trial [file join $work short.dat] 1 1500 0.02 3
    spread::trial_result [meas::read_wrdata [file join $work short.dat]] 1.2 1500 1.8e-6
} -returnCodes error -result {trial ends at 1200 ns, before the window closes at 2000 ns}

# offsets, estimates, mean_step

test offsets-1.1 {eight offsets in code order} -body {
    spread::offsets [file join $cases offsets.log]
} -result {2.5000000000e-02 2.4000000000e-02 2.3000000000e-02 2.2000000000e-02\
 2.1000000000e-02 2.0000000000e-02 1.9000000000e-02 1.8000000000e-02}

test offsets-2.1 {a code missing from the log} -body {
    spread::offsets [makeFile "voff_c0 = 0.025\nvoff_c1 = 0.024\n" short.log]
} -returnCodes error -match glob -result {*no value for 'voff_c2'}

set offsets {0.025 0.024 0.023 0.022 0.021 0.020 0.019 0.018}

test estimates-1.1 {1 mV a code at 16 uV/e is 62.5 e a code about code 3} -body {
    lmap value [spread::estimates 1500 3 $offsets 16e-6] {format %.2f $value}
} -result {1687.50 1625.00 1562.50 1500.00 1437.50 1375.00 1312.50 1250.00}

test estimates-1.2 {the same pixel bisected at code 7} -body {
    lmap value [spread::estimates 1250 7 $offsets 16e-6] {format %.2f $value}
} -result {1687.50 1625.00 1562.50 1500.00 1437.50 1375.00 1312.50 1250.00}

test estimates-1.3 {the same pixel bisected at code 0} -body {
    lmap value [spread::estimates 1687.5 0 $offsets 16e-6] {format %.2f $value}
} -result {1687.50 1625.00 1562.50 1500.00 1437.50 1375.00 1312.50 1250.00}

test estimates-2.1 {gain not positive} -body {
    spread::estimates 1500 3 $offsets -16e-6
} -returnCodes error -result {gain -16e-6 is not positive}

test estimates-2.2 {seven offsets} -body {
    spread::estimates 1500 3 [lrange $offsets 0 6] 16e-6
} -returnCodes error -result {7 offsets, not 8}

test estimates-2.3 {garbled offset} -body {
    spread::estimates 1500 3 [lreplace $offsets 2 2 nan] 16e-6
} -returnCodes error -match glob -result {*'nan' is not a number}

test estimates-2.4 {code out of range} -body {
    spread::estimates 1500 8 $offsets 16e-6
} -returnCodes error -result {code '8' is not 0 to 7}

test mean_step-1.1 {falling thresholds give a positive step} -body {
    spread::mean_step {1687.5 1625 1562.5 1500 1437.5 1375 1312.5 1250}
} -result 62.5

test mean_step-1.2 {rising thresholds give a negative step} -body {
    spread::mean_step {1250 1312.5 1375 1437.5 1500 1562.5 1625 1687.5}
} -result -62.5

test mean_step-2.1 {one code has no step} -body {
    spread::mean_step {1500}
} -returnCodes error -match glob -result {*empty list}

# report

test report-1.1 {name = number} -body {
    spread::report thr_c0 1687.5
} -output "thr_c0 = 1687.50\n"

test report-1.2 {digits} -body {
    spread::report gain_uv_per_e 16 4
} -output "gain_uv_per_e = 16.0000\n"

test report-2.1 {garbled value} -body {
    spread::report thr_c0 1687.5e
} -returnCodes error -match glob -result {expected floating-point number*}

# logged_trials and fires

test logged_trials-1.1 {trial lines of one job only} -body {
    spread::logged_trials [makeFile "voff_c0 = 0.025\ntrial_steady_c3 0 1600 1\ntrial_first_c3 0 1600 1\ntrial_steady_c3 1 1300 0\n" \
        logged.log] [spread::job steady 3]
} -result {{0 1600 1} {1 1300 0}}

test logged_trials-2.1 {garbled trial line} -body {
    spread::logged_trials [makeFile "trial_steady_c3 0 16O0 1\n" garbled.log] [spread::job steady 3]
} -returnCodes error -match glob -result {trial_steady_c3: '16O0' is not a number}

set fires_setup [dict create dir $work vdd 1.2 header /h.sp netlist /n.sp pixel /p.sp core /c.sp seed 1 sample 0 levels {pixel core}]
set steady [spread::job steady 3]

test fires-1.1 {the trial's file decides, and agrees with the log} -body {
    set spread::trial_count 0
    write_trial [file join $work trial_steady_c3_0] 1 1510 0.022 5
    write_trial [file join $work trial_steady_c3_1] 0 1490 0.022 5
    list [spread::fires $fires_setup $steady {{0 1510 1} {1 1490 0}} 1510] \
        [spread::fires $fires_setup $steady {{0 1510 1} {1 1490 0}} 1490] $spread::trial_count
} -result {1 0 2}

test fires-2.1 {data from a run that stopped early} -body {
    set spread::trial_count 0
    set channel [open [file join $work trial_steady_c3_0] w]
    puts $channel "0 0.6 0 0.62 0"
    close $channel
    spread::fires $fires_setup $steady {{0 1500 1}} 1500
} -returnCodes error -result {trial_steady_c3_0 (1500.0 e, steady_c3): trial data has 5 columns, not 6}

test fires-2.2 {trial that cannot be judged names its file} -body {
    set spread::trial_count 0
    write_trial [file join $work trial_steady_c3_0] 1 1500 0.022 5 1e-3
    spread::fires $fires_setup $steady {{0 1500 1}} 1500
} -returnCodes error -match glob -result {trial_steady_c3_0 (1500.0 e, steady_c3): din moves *}

test fires-2.3 {ngspice's decision and the waveforms disagree} -body {
    set spread::trial_count 0
    write_trial [file join $work trial_steady_c3_0] 0 1500 0.022 5
    spread::fires $fires_setup $steady {{0 1500 1}} 1500
} -returnCodes error -result {trial_steady_c3_0: ngspice decided 1, the waveforms say 0}

test fires-2.4 {ngspice ran another charge} -body {
    set spread::trial_count 0
    write_trial [file join $work trial_steady_c3_0] 1 1500 0.022 5
    spread::fires $fires_setup $steady {{0 1510 1}} 1500
} -returnCodes error -result {trial_steady_c3_0: ngspice ran 1510.00 e where the replay expects 1500.00 e}

test fires-2.5 {a trial missing from the log} -body {
    set spread::trial_count 1
    spread::fires $fires_setup $steady {{0 1500 1}} 1500
} -returnCodes error -result {trial_steady_c3_1: ngspice logged no trial 1 of steady_c3}

# by_transient against the stub

# Seven steps from 1000 to 2200 e end in the bracket 1496.875 to 1506.25 e; the last trial
# that fires is at 1506.25 e, where the stub's gain is 16.01 uV/e.
test by_transient-1.1 {bisected threshold and the gain of the last firing trial} -setup {
    use_stub [file join $cases offsets.log]
    set gain_slope 1e-4
} -body {
    set options [spread::options {}]
    set log [spread::run $fires_setup search [spread::search_deck $fires_setup $options [list $steady]]]
    set result [spread::by_transient $fires_setup $options $steady $log]
    list [dict get $result threshold] [near [dict get $result gain] 16.01e-6 1e-9] \
        [near [dict get $result offset] 0.022 1e-9] [llength $::stub_calls]
} -cleanup {
    set gain_slope 0
    drop_stub
} -result {1501.5625 1 1 7}

test by_transient-2.1 {range that never fires} -setup {use_stub [file join $cases offsets.log]} -body {
    set options [spread::options {-high 1400}]
    set log [spread::run $fires_setup search [spread::search_deck $fires_setup $options [list $steady]]]
    spread::by_transient $fires_setup $options $steady $log
} -cleanup drop_stub -returnCodes error -result {steady_c3: never fired between 1000 and 1400 e\
 (last trial: 1396.9 e, din minus dref rose 22.350 mV from rest)}

test by_transient-2.2 {range that fires at every trial} -setup {use_stub [file join $cases offsets.log]} -body {
    set options [spread::options {-low 1600}]
    set log [spread::run $fires_setup search [spread::search_deck $fires_setup $options [list $steady]]]
    spread::by_transient $fires_setup $options $steady $log
} -cleanup drop_stub -returnCodes error -match glob -result {steady_c3: fired at every trial between 1600 and 2200 e\
 (last trial: 1604.7 e, din minus dref rose 25.67? mV from rest)}

test by_transient-2.3 {more trials logged than the replay uses} -setup {use_stub [file join $cases offsets.log]} -body {
    set options [spread::options {}]
    set log [spread::run $fires_setup search [spread::search_deck $fires_setup $options [list $steady]]]
    set channel [open $log a]
    puts $channel "trial_steady_c3 7 1500 1"
    close $channel
    spread::by_transient $fires_setup $options $steady $log
} -cleanup drop_stub -returnCodes error -result {steady_c3: ngspice logged 8 trials, the replay used 7}

# main against the stub

# The model's dynamics come from a pulse run, which the stub does not simulate, so they are set
# here at plausible sizes; its thresholds, noise and seed come from the bench as in a real run,
# and the harness is built and run for real.
proc use_model_stub {} {
    rename spread::model_params spread::real_model_params
    proc spread::model_params {setup options estimates noise_e} {
        set params [dict create gain_sfo_v_per_e 26e-6 tau_f_s 400e-9 slope_v_per_s 1.4e6 \
            couple 0.55 tau_hp_s 170e-9 follow 0.3 leak_v_per_na 0]
        foreach threshold $estimates code {0 1 2 3 4 5 6 7} {
            dict set params thr_train_e$code $threshold
        }
        dict set params noise_e $noise_e
        dict set params seed [dict get $setup seed]
        dict set params charge_e 1500
        dict set params leak_na 1
        model::build [dict get $setup dir]
        return $params
    }
}

proc drop_model_stub {} {
    rename spread::model_params {}
    rename spread::real_model_params spread::model_params
}

# 1600 uV of noise at 16 uV/e is 100 e. The stub's first slot after a code change fires 40 e
# early, which the model run and the memory run both see; its isolated injection fires at the
# steady train's threshold. Code 3 sits 1.6 e above the injection, closer than the model's long
# search train keeps to its five-slot calibration train, and the model fires there.
test main-1.1 {one code bisected, the others from the offsets, the model's search over them} -setup {
    bench_environment
    use_stub [file join $cases offsets.log]
    use_model_stub
    set spread::cpu_s 0.0
} -body {
    set values [output_values [capture_main {}]]
    list [lmap code {0 3 4 7} {dict get $values thr_c$code}] [near [dict get $values thr_raw_e] 1470.31 1] \
        [near [dict get $values step_e] 62.5 0.3] [dict get $values train_gain_uv_per_e] [dict get $values enc_e] \
        [dict get $values quiet_code] [near [dict get $values thr_quiet_e] [expr {1500 + 62.5 * (3 - [dict get $values quiet_code])}] 3] [dict get $values out_of_range] \
        [expr {[dict get $values trim_code] in {3 4 5}}] [dict get $values range_flag] \
        [dict exists $values found_error_e] [dict get $values bisected_code] \
        [lsort -unique [lmap call $::stub_calls {lrange $call 0 1}]]
} -cleanup {
    drop_model_stub
    drop_stub
    restore_environment
} -result {{1689.06 1501.56 1439.06 1251.56} 1 1 16.0000 100.00 3 1 0 1 0 0 3 {{steady 3}}}

test main-1.4 {the model run: the model's code, its threshold against the pixel's, isolated injections} -setup {
    bench_environment
    use_stub [file join $cases offsets.log]
    use_model_stub
} -body {
    set values [output_values [capture_main {-model}]]
    set steady [expr {1500 + 62.5 * (3 - [dict get $values model_code])}]
    list [dict get $values model_code] [near [dict get $values thr_model_e] $steady 3] \
        [near [dict get $values thr_transistor_e] [expr {$steady - 40}] 4] [near [dict get $values thr_error_e] 40 6] \
        [near [dict get $values found_error_e] 40 4] [near [dict get $values thr_iso_transistor_e] $steady 7] \
        [expr {abs([dict get $values iso_error_e] - abs([dict get $values thr_iso_e] - [dict get $values thr_iso_transistor_e])) < 0.01}] \
        [dict exists $values thr_trim_e] \
        [lsort -unique [lmap call $::stub_calls {lrange $call 0 1}]]
} -cleanup {
    drop_model_stub
    drop_stub
    restore_environment
} -result {3 1 1 1 1 1 1 0 {{first 3} {iso 3} {steady 3}}}

test main-1.5 {a mismatch sample's noise seed reaches the model} -setup {
    bench_environment
    set ::env(SIGNOFF_SEED) 23
    use_stub [file join $cases offsets.log]
    use_model_stub
} -body {
    capture_main {}
    string trim [meas::read_file [file join $run_dir noisy.params]]
} -cleanup {
    drop_model_stub
    drop_stub
    restore_environment
} -match glob -result {*noise_e 100*seed 23*}

test main-1.2 {every code bisected beside the estimates} -setup {
    bench_environment
    use_stub [file join $cases offsets.log]
    use_model_stub
} -body {
    set values [output_values [capture_main {-all -code 5}]]
    set checks {}
    for {set code 0} {$code < 8} {incr code} {
        if {$code != 5} {
            lappend checks [near [dict get $values thr_bisected_c$code] [expr {1500 + 62.5 * (3 - $code)}] 9.4]
        }
    }
    list $checks [expr {[dict get $values est_error_e] <= 18.8}] [dict get $values bisected_code]
} -cleanup {
    drop_model_stub
    drop_stub
    restore_environment
} -result {{1 1 1 1 1 1 1} 1 5}

test main-1.3 {memory run: first slot after the change against the fourth} -setup {
    bench_environment
    use_stub [file join $cases offsets.log]
} -body {
    set values [output_values [capture_main {-memory -steps 9}]]
    list [near [dict get $values thr_fourth_e] 1500 2.4] [near [dict get $values thr_first_e] 1460 2.4] \
        [near [dict get $values memory_e] 40 4.7] [dict get $values memory_code] \
        [lsort -unique [lmap call $::stub_calls {lrange $call 0 1}]]
} -cleanup {
    drop_stub
    restore_environment
} -result {1 1 1 3 {{first 3} {fourth 3}}}

test main-2.1 {operating point and transient disagree on the offset} -setup {
    bench_environment
    use_stub [makeFile [string map {2.2000000000e-02 2.2500000000e-02} \
        [meas::read_file [file join $cases offsets.log]]] shifted.log]
} -body {
    spread::main {}
} -cleanup {
    drop_stub
    restore_environment
} -returnCodes error -result {offset at code 3 is 22.5000 mV in the operating point and 22.0000 mV in the transient}

test main-2.2 {a noise figure missing from the log} -setup {
    bench_environment
    use_stub [file join $cases offsets.log]
    set saved_noise $stub_noise_uv
    set stub_noise_uv 16O0
} -body {
    spread::main {}
} -cleanup {
    set stub_noise_uv $saved_noise
    drop_stub
    restore_environment
} -returnCodes error -match glob -result {*noise_margin_uv*}

cleanupTests
file delete -force $scratch
