#!/usr/bin/env tclsh
# Icarus benches of the calibration logic: reset, calib_tb at every allowed pair, the model bench

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the rule of rtl/calib.sv: reset sync, wait, warm-up, the searches and the code-7 step
    variable wait 40
    variable limit 256

    # model files other than its own bench, whose top would run as well
    variable model_top pixel_model
}

# Allowed (slot cycles, searches) pairs

proc logic::allowed_pairs {wait limit} {
    set pairs {}
    foreach slot {2 3 4} {
        foreach searches {1 2 3 4 5 6} {
            if {2 + $wait + $slot * (2 + 15 * $searches + 5) <= $limit} {
                lappend pairs [list $slot $searches]
            }
        }
    }
    return $pairs
}

# Parsing of the benches' last lines. Each must appear exactly once.

proc logic::one_match {pattern text what} {
    set count [regexp -all -line -- $pattern $text]
    if {$count == 0} {
        error "no $what line in the bench's output"
    }
    if {$count > 1} {
        error "$count $what lines in the bench's output"
    }
    return [lrange [regexp -inline -line -- $pattern $text] 1 end]
}

proc logic::reset_unknown {text} {
    lassign [one_match {^unknown outputs = (\d+)$} $text "unknown outputs"] count
    return $count
}

proc logic::calib_failures {text} {
    lassign [one_match {^SLOT_CYCLES (\d+) SEARCHES (\d+): (\d+) passed, (\d+) failed$} $text \
                 "calib_tb summary"] slot searches passed failed
    if {$passed + $failed == 0} {
        error "calib_tb ran no checks"
    }
    return $failed
}

proc logic::model_failures {text} {
    lassign [one_match {^model_tb \S+: (\d+) checks, (\d+) failed$} $text "model_tb summary"] \
        checks failed
    if {$checks == 0} {
        error "model_tb ran no checks"
    }
    return $failed
}

# Running

# Output of a command, merged with its errors and kept in a log. A non-zero exit is
# returned, not raised, because a bench that counts failures may also stop with $fatal.
proc logic::run {log args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status != 0 && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "[lindex $args 0] did not run: $output"
    }
    set file [open $log w]
    puts $file $output
    close $file
    return [list $status $output]
}

proc logic::compile {log output args} {
    lassign [run $log iverilog -g2012 -o $output {*}$args] status text
    if {$status != 0 || ![file exists $output]} {
        error "compile failed, see $log"
    }
}

# A count that the bench printed stands, whatever the exit status, as long as a
# bench without failures also exited cleanly.
proc logic::counted {status text parser log} {
    if {[catch {$parser $text} count]} {
        error "$count, see $log"
    }
    if {$status != 0 && $count == 0} {
        error "the bench exited with an error but counted no failure, see $log"
    }
    return $count
}

proc logic::main {arguments} {
    variable root
    variable wait
    variable limit
    variable model_top

    if {[llength $arguments] > 1} {
        error "usage: logic.tcl ?RUN_FOLDER? (default \$SIGNOFF_DIR)"
    }
    if {[llength $arguments] == 1} {
        set dir [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        error "no run folder: give one or set SIGNOFF_DIR"
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set rtl [file join $root rtl calib.sv]
    set tests [file join $root tests rtl]

    # reset bench
    set vvp [file join $dir reset_tb.vvp]
    compile [file join $dir reset_tb.compile.log] $vvp $rtl [file join $tests reset_tb.sv]
    set log [file join $dir reset_tb.log]
    lassign [run $log vvp -n $vvp] status text
    set unknown [counted $status $text logic::reset_unknown $log]
    puts "reset_tb: $unknown unknown output bits"

    # stubbed bench at every allowed pair
    set failures 0
    foreach pair [allowed_pairs $wait $limit] {
        lassign $pair slot searches
        set name calib_tb_${slot}_$searches
        set vvp [file join $dir $name.vvp]
        compile [file join $dir $name.compile.log] $vvp \
            -Pcalib_tb.SLOT_CYCLES=$slot -Pcalib_tb.SEARCHES=$searches \
            $rtl [file join $tests calib_tb.sv]
        set log [file join $dir $name.log]
        lassign [run $log vvp -n $vvp] status text
        set count [counted $status $text logic::calib_failures $log]
        puts "calib_tb at SLOT_CYCLES $slot, SEARCHES $searches: $count failed"
        incr failures $count
    }

    # model bench, one run for each parameter file
    set model [lsort [glob -nocomplain -directory [file join $root model] *.sv]]
    if {[lsearch -glob $model */$model_top.sv] < 0} {
        error "no model/$model_top.sv"
    }
    set vvp [file join $dir model_tb.vvp]
    compile [file join $dir model_tb.compile.log] $vvp -s model_tb \
        $rtl {*}$model [file join $tests model_tb.sv]
    set cases [lsort [glob -nocomplain -directory [file join $root tests cases] logic_*.params]]
    if {[llength $cases] == 0} {
        error "no tests/cases/logic_*.params"
    }
    foreach case $cases {
        set name [file rootname [file tail $case]]
        set extra {}
        if {[string match *noise* $name]} {
            lappend extra +rounding
        }
        set log [file join $dir model_tb_$name.log]
        lassign [run $log vvp -n $vvp +params=$case {*}$extra] status text
        set count [counted $status $text logic::model_failures $log]
        puts "model_tb on $name: $count failed"
        incr failures $count
    }

    puts "reset_unknown = $unknown"
    puts "failures = $failures"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
}
