#!/usr/bin/env tclsh
# Per-code threshold of the pixel in electrons at one corner and mismatch sample

source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval threshold {
    # 2 fF injection capacitor

    # The operating point settles the loops, so a short lead-in is enough.
    variable inject_time 200e-9
    variable fire_window 400e-9
    variable baseline_time 200e-9
    variable baseline_limit 0.2e-3

    # Both decks must see the same mismatch sample. They share one netlist and seed,
    # so their offsets at the bisected code agree to within numerical noise.
    variable offset_agreement 0.1e-3

    # trim tap that each code switches to dref
    variable tap_node xpix.xtrim.t%d

    # the search's rule: the smallest code whose threshold is below this charge
    variable search_charge 1500.0

    variable run_limit_s 300
    variable cpu_s 0.0
    variable last_fire {}
    variable last_trial {}
    variable trial_count 0
}

# Options and environment

proc threshold::options {arguments} {
    set options [dict create code 3 all 0 low 1000 high 2200 steps 7]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        switch -- $name {
            -all {
                dict set options all 1
            }
            -code - -low - -high - -steps {
                if {[llength $arguments] == 0} {
                    error "option $name needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $name 1 end] $value
            }
            default {
                error "unknown option '$name' (known: -code N -all -low E -high E -steps N)"
            }
        }
    }

    code_bits [dict get $options code]
    meas::numbers "electron bounds" [list [dict get $options low] [dict get $options high]]
    if {![string is integer -strict [dict get $options steps]] || [dict get $options steps] < 1} {
        error "-steps '[dict get $options steps]' is not a positive count"
    }
    return $options
}

proc threshold::setup {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {![meas::is_number $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD '$::env(SIGNOFF_VDD)' is not a number"
    }

    set setup [dict create \
        header [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] \
        pixel [file normalize [file join ip pixel.sp]] \
        core [file normalize [file join ip core.sp]] \
        dir [file normalize $::env(SIGNOFF_DIR)] \
        vdd $::env(SIGNOFF_VDD)]
    foreach key {header netlist pixel core} {
        if {![file readable [dict get $setup $key]]} {
            error "cannot read [dict get $setup $key]"
        }
    }
    if {![file isdirectory [dict get $setup dir]]} {
        error "run folder [dict get $setup dir] does not exist"
    }
    return $setup
}

proc threshold::code_bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "code '$code' is not 0 to 7"
    }
    list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]
}

# Decks

proc threshold::netlist {setup code vcal} {
    variable inject_time
    lassign [lmap delay {0 1e-9 600e-9 601e-9} {
        format %.6g [expr {$inject_time + $delay}]
    }] t0 t1 t2 t3

    set lines {}
    foreach key {header netlist pixel core} {
        lappend lines ".include [dict get $setup $key]"
    }
    lappend lines "" \
        "vsup vdd 0 {vdd}" \
        "ib vdd ibias 1u" \
        "* injected charge: the inj block's MIM (1.14u x 1.145u) at this corner's capacitance" \
        ".param cinj={cap_carea*1.14*1.145 + 80e-18*(1.14+1.145)}" \
        ".param epv={cinj/1.602e-19}" \
        "vcalsrc vcals 0 $vcal" \
        "rcal vcals vcal 1k" \
        "cdet pad 0 200f" \
        "ileak pad 0 1n" \
        ""
    foreach bit {2 1 0} level [code_bits $code] {
        lappend lines \
            "vcode$bit code${bit}s 0 [expr {$level ? {{vdd}} : 0}]" \
            "rcode$bit code${bit}s code$bit 1k"
    }
    lappend lines \
        "vinj injs 0 pwl(0 0 $t0 0 $t1 {vdd} $t2 {vdd} $t3 0)" \
        "rinj injs inj 1k" \
        "vrst rsts 0 {vdd}" \
        "rrst rsts rst_n 1k" \
        "" \
        "xpix vdd 0 ibias vcal pad inj rst_n code2 code1 code0 hit pixel" \
        "chit hit 0 5f" \
        "" \
        ".options method=gear reltol=1e-4"
    join $lines \n
}

# One deck runs every search. It takes the eight offsets from one operating point, where each
# tap of the trim string is the reference that its code switches to dref, then bisects each
# code by transient in a control loop, so the models are read once rather than once a trial.
# Each transient still solves its own operating point, which is most of a trial's CPU time.
# Each trial writes its waveforms, and the script replays the bisection from those files.
proc threshold::search_deck {setup options codes} {
    variable inject_time
    variable fire_window
    variable tap_node
    set stop [format %.6g [expr {$inject_time + $fire_window}]]
    set inject [format %.6g $inject_time]
    set vdd [dict get $setup vdd]
    set steps [dict get $options steps]

    # ngspice's vectors belong to the plot that made them, so loop state is kept in variables
    set lines [list "threshold searches at codes [join $codes {, }]" \
        [netlist $setup [lindex $codes 0] 0] \
        "vepv epv 0 {epv}" "" ".control" "set num_threads=1" "set numdgt=10" "op" \
        "let epv_volts = v(epv)" "set epv = \"\$&epv_volts\""]
    for {set code 0} {$code < 8} {incr code} {
        lappend lines "let voff_c$code = v([format $tap_node $code]) - v(xpix.din)" "print voff_c$code"
    }
    lappend lines "save v(xpix.din) v(xpix.dref) v(hit)"

    foreach code $codes {
        code_bits $code
        foreach bit {2 1 0} level [code_bits $code] {
            lappend lines "alter vcode$bit dc = [expr {$level ? $vdd : 0}]"
        }
        lappend lines \
            "set low = [dict get $options low]" \
            "set high = [dict get $options high]" \
            "set step = 0" \
            "while \$step lt $steps" \
            "  let charge = (\$low + \$high)/2" \
            "  set charge = \"\$&charge\"" \
            "  let vcal = \$charge/\$epv" \
            "  alter vcalsrc dc = \$&vcal" \
            "  tran 1n $stop 0 2n" \
            "  meas tran hit_max max v(hit) from=$inject to=$stop" \
            "  let fired = hit_max gt [expr {$vdd / 2.0}]" \
            "  set fired = \"\$&fired\"" \
            "  wrdata trial_c${code}_\$step v(xpix.din) v(xpix.dref) v(hit)" \
            "  echo \"trial_c$code \$step \$charge \$fired\"" \
            "  if \$fired" \
            "    set high = \$charge" \
            "  else" \
            "    set low = \$charge" \
            "  end" \
            "  let next = \$step + 1" \
            "  set step = \"\$&next\"" \
            "end"
    }
    lappend lines ".endc" ".end" ""
    join $lines \n
}

# Running ngspice

proc threshold::run {setup name text {outputs {}}} {
    variable run_limit_s
    variable cpu_s
    set dir [dict get $setup dir]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set times [file join $dir $name.cpu]
    file delete -- $log $times {*}$outputs

    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # ngspice as built here reports wall time only, so the shell's child times give the CPU time.
    # stderr is appended after the run, so a note on it cannot split a value line of the log
    set script {cd "$1" && timeout "$2" ngspice -b "$3" > "$4" 2> "$4.err"; status=$?; times > "$5"
        cat "$4.err" >> "$4"; exit $status}
    if {[catch {exec sh -c $script sh $dir $run_limit_s $deck $log $times} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "$deck: ngspice timed out after $run_limit_s s"
        }
        if {[file readable $log]} {
            check_log $log
        }
        error "$deck: ngspice failed ($message), see $log"
    }

    set cpu_s [expr {$cpu_s + [child_cpu [meas::read_file $times]]}]
    check_log $log
    return $log
}

proc threshold::child_cpu {text} {
    set fields [regexp -all -inline {([0-9]+)m([0-9.]+)s} $text]
    if {[llength $fields] != 12} {
        error "cannot read CPU times from '$text'"
    }
    lassign [lrange $fields 6 end] -> user_min user_s -> system_min system_s
    expr {60 * ($user_min + $system_min) + $user_s + $system_s}
}

proc threshold::check_log {path} {
    set patterns {
        {^\s*error}                 "an error"
        {fatal}                     "a fatal error"
        {timestep too small}        "a time step too small"
        {simulation\(s\) aborted}   "an aborted simulation"
        {transient op started}      "an operating point that fell back to a transient one"
    }
    foreach line [split [meas::read_file $path] \n] {
        foreach {pattern what} $patterns {
            if {[regexp -nocase -- $pattern $line]} {
                error "$path: ngspice reports $what: [string trim $line]"
            }
        }
    }
}

# One trial

# Columns as wrdata writes them: time din time dref time hit.
proc threshold::trial_result {columns vdd electrons} {
    variable inject_time
    variable fire_window
    variable baseline_time
    variable baseline_limit
    if {[llength $columns] != 6} {
        error "trial data has [llength $columns] columns, not 6"
    }
    lassign $columns times din - dref - hit
    set start [expr {$inject_time - $baseline_time}]
    set stop [expr {$inject_time + $fire_window}]

    set before [meas::window $times $din $start $inject_time]
    set drift [expr {[meas::worst_max $before] - [meas::worst_min $before]}]
    if {$drift > $baseline_limit} {
        error [format "din moves %.3f mV in the %.0f ns before the injection" \
            [expr {$drift * 1e3}] [expr {$baseline_time * 1e9}]]
    }
    if {[meas::worst_max [meas::window $times $hit 0 $inject_time]] >= $vdd / 2.0} {
        error "hit is high before the injection"
    }

    set baseline [meas::mean $before]
    set peak [meas::worst_max [meas::window $times $din $inject_time $stop]]
    if {$peak <= $baseline} {
        error "din does not rise after the injection"
    }

    set fired 0
    foreach t [meas::crossings $times $hit [expr {$vdd / 2.0}] rise] {
        if {$t > $inject_time && $t <= $stop} {
            set fired 1
        }
    }
    dict create fired $fired \
        gain [expr {($peak - $baseline) / $electrons}] \
        offset [expr {[lindex $dref 0] - [lindex $din 0]}]
}

# Replay of one search: the next trial's file, judged from its waveforms. The charge and the
# decision that ngspice logged must agree with the replay's.
proc threshold::fires {setup code logged electrons} {
    variable last_fire
    variable last_trial
    variable trial_count
    set name [format "trial_c%d_%d" $code $trial_count]
    set entries [lmap entry $logged {
        if {[lindex $entry 0] == $trial_count} {set entry} else continue
    }]
    incr trial_count
    if {[llength $entries] != 1} {
        error "$name: ngspice logged no trial [expr {$trial_count - 1}] at code $code"
    }
    lassign [lindex $entries 0] - charge decision
    if {abs($charge - $electrons) > 0.02} {
        error [format "%s: ngspice ran %.2f e where the replay expects %.2f e" $name $charge $electrons]
    }
    set data [file join [dict get $setup dir] $name]
    if {[catch {trial_result [meas::read_wrdata $data] [dict get $setup vdd] $electrons} result]} {
        error "$name ([format %.1f $electrons] e at code $code): $result"
    }
    if {[dict get $result fired] != $decision} {
        error "$name: ngspice decided $decision, the waveforms say [dict get $result fired]"
    }
    set last_trial [dict replace $result electrons $electrons]
    if {[dict get $result fired]} {
        set last_fire $result
    }
    dict get $result fired
}

# Trials that the search deck logged for one code, as {step charge fired}.
proc threshold::logged_trials {log code} {
    set trials {}
    foreach line [split [meas::read_file $log] \n] {
        if {[regexp "^trial_c$code\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s*\$" $line -> step charge fired]} {
            meas::numbers "trial_c$code" [list $step $charge $fired]
            lappend trials [list [expr {int($step)}] $charge [expr {$fired > 0.5}]]
        }
    }
    return $trials
}

# Thresholds

# Bound trials would cost two more operating points, so the bounds are checked from the
# outcome instead: a search that never fired, or fired at every trial, ran against a bound.
proc threshold::by_transient {setup options code log} {
    variable last_fire
    variable last_trial
    variable trial_count
    set last_fire {}
    set last_trial {}
    set trial_count 0
    set logged [logged_trials $log $code]
    set low [dict get $options low]
    set high [dict get $options high]
    set outcomes {}
    for {set step 0} {$step < [dict get $options steps]} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set fired [fires $setup $code $logged $middle]
        lappend outcomes $fired
        if {$fired} {
            set high $middle
        } else {
            set low $middle
        }
    }
    if {$trial_count != [llength $logged]} {
        error "code $code: ngspice logged [llength $logged] trials, the replay used $trial_count"
    }
    if {0 ni $outcomes || 1 ni $outcomes} {
        set what [expr {1 in $outcomes ? "fired at every trial" : "never fired"}]
        error [format "code %d: %s between %s and %s e (last trial: %.1f e, din rose %.3f mV)" \
            $code $what [dict get $options low] [dict get $options high] \
            [dict get $last_trial electrons] \
            [expr {[dict get $last_trial gain] * [dict get $last_trial electrons] * 1e3}]]
    }
    dict create threshold [expr {($low + $high) / 2.0}] \
        gain [dict get $last_fire gain] \
        offset [dict get $last_fire offset]
}

proc threshold::offsets {log} {
    set names {}
    for {set code 0} {$code < 8} {incr code} {
        lappend names voff_c$code
    }
    dict values [meas::read_values $log $names]
}

proc threshold::estimates {threshold code offsets gain} {
    if {[llength $offsets] != 8} {
        error "[llength $offsets] offsets, not 8"
    }
    meas::numbers offsets $offsets
    meas::numbers "threshold and gain" [list $threshold $gain]
    if {$gain <= 0} {
        error "gain $gain is not positive"
    }
    code_bits $code
    set reference [lindex $offsets $code]
    lmap offset $offsets {
        expr {$threshold + ($offset - $reference) / $gain}
    }
}

proc threshold::mean_step {thresholds} {
    set steps {}
    foreach high [lrange $thresholds 0 end-1] low [lrange $thresholds 1 end] {
        lappend steps [expr {$high - $low}]
    }
    meas::mean $steps
}

# The search keeps the smallest code whose threshold is below the injected charge, and code 7
# when none is. Returns that code and its threshold.
proc threshold::trimmed {thresholds} {
    variable search_charge
    if {[llength $thresholds] != 8} {
        error "[llength $thresholds] thresholds, not 8"
    }
    meas::numbers thresholds $thresholds
    set code 7
    for {set other 7} {$other >= 0} {incr other -1} {
        if {[lindex $thresholds $other] < $search_charge} {
            set code $other
        }
    }
    list $code [lindex $thresholds $code]
}

# Main

proc threshold::report {name value {digits 2}} {
    puts [format "%s = %.${digits}f" $name $value]
}

proc threshold::main {arguments} {
    variable offset_agreement
    variable cpu_s
    set options [options $arguments]
    set setup [setup]
    set code [dict get $options code]
    set codes [list $code]
    if {[dict get $options all]} {
        for {set other 0} {$other < 8} {incr other} {
            if {$other != $code} {
                lappend codes $other
            }
        }
    }

    set log [run $setup search [search_deck $setup $options $codes]]
    set offsets [offsets $log]
    set bisected [by_transient $setup $options $code $log]
    set gain [dict get $bisected gain]
    set difference [expr {[lindex $offsets $code] - [dict get $bisected offset]}]
    if {abs($difference) > $offset_agreement} {
        error [format "offset at code %d is %.4f mV in the operating point and %.4f mV in the transient" \
            $code [expr {[lindex $offsets $code] * 1e3}] [expr {[dict get $bisected offset] * 1e3}]]
    }
    set estimates [estimates [dict get $bisected threshold] $code $offsets $gain]

    if {[dict get $options all]} {
        set thresholds {}
        set errors {}
        for {set other 0} {$other < 8} {incr other} {
            if {$other == $code} {
                set threshold [dict get $bisected threshold]
            } else {
                set threshold [dict get [by_transient $setup $options $other $log] threshold]
            }
            lappend thresholds $threshold
            lappend errors [expr {abs([lindex $estimates $other] - $threshold)}]
        }
        foreach threshold $thresholds estimate $estimates other {0 1 2 3 4 5 6 7} {
            report thr_c$other $threshold
            report est_c$other $estimate
        }
        report est_error_e [meas::worst_max $errors]
    } else {
        set thresholds $estimates
        foreach threshold $thresholds other {0 1 2 3 4 5 6 7} {
            report thr_c$other $threshold
        }
    }

    # untrimmed: halfway between codes 3 and 4, the middle of the trim range
    lassign [trimmed $thresholds] trim_code trim_threshold
    report thr_raw_e [expr {([lindex $thresholds 3] + [lindex $thresholds 4]) / 2.0}]
    report thr_trim_e $trim_threshold
    report trim_code $trim_code 0
    report step_e [mean_step $thresholds]
    report gain_uv_per_e [expr {$gain * 1e6}] 4
    report bisected_code $code 0
    report cpu_s $cpu_s
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {threshold::main $::argv} message]} {
        puts stderr "threshold: $message"
        exit 1
    }
}
