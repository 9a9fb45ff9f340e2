#!/usr/bin/env tclsh
# Per-code thresholds of the pixel in the search's slot train, and the search run against them

source [file join [file dirname [file normalize [info script]]] meas.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval spread {
    # the logic's train: 400 ns slots, inj high for 200 ns, and a hit counts when it comes
    # before inj falls
    variable slot 400e-9
    variable inj_high 200e-9
    variable lead 200e-9

    # Trains. A steady train holds the code from its first slot and counts its fifth, whose
    # history is then that of any later slot of a search. A changed train starts at a code four
    # steps away, changes on the lead-in slot and counts the first or the fourth slot after it.
    variable steady_slots 5
    variable change_slot 3
    variable last_slots {first 5 fourth 8}

    variable baseline_limit 0.2e-3

    # The offsets at the operating point and at the start of the bisected transient come from
    # one netlist and seed, so they agree to within numerical noise.
    variable offset_agreement 0.1e-3

    # trim tap that each code switches to dref
    variable tap_node xpix.xtrim.t%d

    # the search's injection, which the model repeats on every slot
    variable search_charge 1500.0

    variable run_limit_s 900
    variable cpu_s 0.0
    variable last_fire {}
    variable last_trial {}
    variable trial_count 0
}

# Options and environment

proc spread::options {arguments} {
    set options [dict create code 3 all 0 memory 0 model 0 low 1000 high 2200 steps 7 \
        slots 4 searches 3]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        switch -- $name {
            -all - -memory - -model {
                dict set options [string range $name 1 end] 1
            }
            -code - -low - -high - -steps - -slots - -searches {
                if {[llength $arguments] == 0} {
                    error "option $name needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $name 1 end] $value
            }
            default {
                error "unknown option '$name' (known: -code N -all -memory -model -low E -high E -steps N -slots N -searches N)"
            }
        }
    }

    code_bits [dict get $options code]
    meas::numbers "electron bounds" [list [dict get $options low] [dict get $options high]]
    if {![string is integer -strict [dict get $options steps]] || [dict get $options steps] < 1} {
        error "-steps '[dict get $options steps]' is not a positive count"
    }
    foreach name {slots searches} {
        if {![string is integer -strict [dict get $options $name]] || [dict get $options $name] < 1} {
            error "-$name '[dict get $options $name]' is not a positive count"
        }
    }
    if {[dict get $options all] + [dict get $options memory] + [dict get $options model] > 1} {
        error "-all, -memory and -model are separate runs"
    }
    return $options
}

proc spread::setup {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {![meas::is_number $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD '$::env(SIGNOFF_VDD)' is not a number"
    }

    # A corner run has no mismatch seed; its search noise takes seed 1.
    set seed 1
    set sample 0
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
        set sample 1
        if {![string is integer -strict $seed] || $seed < 0} {
            error "SIGNOFF_SEED '$seed' is not a count"
        }
    }

    set setup [dict create \
        header [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] \
        pixel [file normalize [file join ip pixel.sp]] \
        core [file normalize [file join ip core.sp]] \
        dir [file normalize $::env(SIGNOFF_DIR)] \
        vdd $::env(SIGNOFF_VDD) \
        seed $seed \
        sample $sample]
    foreach key {header netlist pixel core} {
        if {![file readable [dict get $setup $key]]} {
            error "cannot read [dict get $setup $key]"
        }
    }

    # Where the core is drawn, its extraction comes in the cells' netlist and the schematic
    # level above csa and fbk must stay out.
    set cells [meas::read_file [dict get $setup netlist]]
    dict set setup levels [expr {[regexp -nocase -line {^\s*\.subckt\s+core\s} $cells] ? {pixel} : {pixel core}}]
    if {![file isdirectory [dict get $setup dir]]} {
        error "run folder [dict get $setup dir] does not exist"
    }
    return $setup
}

proc spread::code_bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "code '$code' is not 0 to 7"
    }
    list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]
}

# the code four steps away, where a changed train starts
proc spread::far_code {code} {
    code_bits $code
    expr {$code >= 4 ? $code - 4 : $code + 4}
}

# Trains

# Slot start times of a train of the given length; the last slot is the counted one.
proc spread::slot_times {count} {
    variable slot
    variable lead
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$lead + $index * $slot}]
    }
    return $times
}

# A job is one bisection: its code, the code the train starts at and its slot count.
proc spread::job {kind code} {
    variable steady_slots
    variable last_slots
    code_bits $code
    switch -- $kind {
        steady {
            return [dict create kind steady code $code from $code slots $steady_slots]
        }
        iso {
            return [dict create kind iso code $code from $code slots 1]
        }
        first - fourth {
            return [dict create kind $kind code $code from [far_code $code] \
                slots [dict get $last_slots $kind]]
        }
        default {
            error "unknown train '$kind' (known: steady first fourth iso)"
        }
    }
}

proc spread::counted_time {job} {
    lindex [slot_times [dict get $job slots]] end
}

# Decks

# The inj line carries the longest train; a shorter one ends its transient at its counted
# slot's window. Code lines step on the lead-in slot's edge, as the logic's outputs do.
proc spread::netlist {setup} {
    variable inj_high
    variable last_slots
    variable change_slot
    set longest [tcl::mathfunc::max {*}[dict values $last_slots]]
    set points {0 0}
    foreach start [slot_times $longest] {
        foreach {delay level} [list 0 0 1e-9 "{vdd}" $inj_high "{vdd}" [expr {$inj_high + 1e-9}] 0] {
            lappend points [format %.6g [expr {$start + $delay}]] $level
        }
    }
    set change [format %.6g [lindex [slot_times [expr {$change_slot + 1}]] end]]

    set lines {}
    foreach key [list header netlist {*}[dict get $setup levels]] {
        lappend lines ".include [dict get $setup $key]"
    }
    lappend lines "" \
        "vsup vdd 0 {vdd}" \
        "ib vdd ibias 1u" \
        "* injected charge: the inj block's MIM (1.14u x 1.145u) at this corner's capacitance" \
        ".param cinj={cap_carea*1.14*1.145 + 80e-18*(1.14+1.145)}" \
        ".param epv={cinj/1.602e-19}" \
        ".param from2=0 from1=0 from0=0 to2=0 to1=0 to0=0" \
        "vcalsrc vcals 0 0" \
        "rcal vcals vcal 1k" \
        "cdet pad 0 200f" \
        "ileak pad 0 1n" \
        "ihit pad 0 dc 0 ac 1" \
        ""
    foreach bit {2 1 0} {
        lappend lines \
            "vcode$bit code${bit}s 0 pwl(0 {from$bit*vdd} $change {from$bit*vdd} [format %.6g [expr {$change + 1e-9}]] {to$bit*vdd})" \
            "rcode$bit code${bit}s code$bit 1k"
    }
    lappend lines \
        "vinj injs 0 pwl([join $points { }])" \
        "rinj injs inj 1k" \
        "vrst rsts 0 {vdd}" \
        "rrst rsts rst_n 1k" \
        "" \
        "xpix vdd 0 ibias vcal pad inj rst_n code2 code1 code0 hit pixel" \
        "chit hit 0 5f"
    join $lines \n
}

# One deck runs every bisection it is given. The operating point gives the eight offsets (each
# tap of the trim string is the reference that its code switches to dref) and, with .noise, the
# rms noise at din. Each bisection trial is a transient of its train, logged and written, and
# the script replays the bisection from those files.
proc spread::search_deck {setup options jobs {noise 1}} {
    variable inj_high
    variable tap_node
    set vdd [dict get $setup vdd]
    set steps [dict get $options steps]

    # ngspice's vectors belong to the plot that made them, so loop state is kept in variables
    set lines [list "slot-train threshold searches" [netlist $setup] \
        "vepv epv 0 {epv}" "" ".control" "set num_threads=1" "set numdgt=10" "op" \
        "let epv_volts = v(epv)" "set epv = \"\$&epv_volts\""]
    for {set code 0} {$code < 8} {incr code} {
        lappend lines "let voff_c$code = v([format $tap_node $code]) - v(xpix.din)" "print voff_c$code"
    }
    if {$noise} {
        lappend lines "noise v(xpix.din,xpix.dref) ihit dec 20 1k 1g" \
            "let noise_margin_uv = 1e6*noise2.onoise_total" "print noise_margin_uv"
    }
    lappend lines "save v(xpix.din) v(xpix.dref) v(hit)"

    foreach job $jobs {
        set name [job_name $job]
        set counted [counted_time $job]
        set stop [format %.6g [expr {$counted + $inj_high}]]
        foreach end {from to} code [list [dict get $job from] [dict get $job code]] {
            foreach bit {2 1 0} level [code_bits $code] {
                lappend lines "alterparam $end$bit=$level"
            }
        }
        lappend lines "reset" \
            "set low = [dict get $options low]" \
            "set high = [dict get $options high]" \
            "set step = 0" \
            "while \$step lt $steps" \
            "  let charge = (\$low + \$high)/2" \
            "  set charge = \"\$&charge\"" \
            "  let vcal = \$charge/\$epv" \
            "  alter vcalsrc dc = \$&vcal" \
            "  tran 1n $stop 0 2n" \
            "  meas tran hit_max max v(hit) from=[format %.6g $counted] to=$stop" \
            "  let fired = hit_max gt [expr {$vdd / 2.0}]" \
            "  set fired = \"\$&fired\"" \
            "  wrdata trial_${name}_\$step v(xpix.din) v(xpix.dref) v(hit)" \
            "  echo \"trial_$name \$step \$charge \$fired\"" \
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

proc spread::job_name {job} {
    return "[dict get $job kind]_c[dict get $job code]"
}

# Running ngspice

proc spread::run {setup name text {outputs {}}} {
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

proc spread::child_cpu {text} {
    set fields [regexp -all -inline {([0-9]+)m([0-9.]+)s} $text]
    if {[llength $fields] != 12} {
        error "cannot read CPU times from '$text'"
    }
    lassign [lrange $fields 6 end] -> user_min user_s -> system_min system_s
    expr {60 * ($user_min + $system_min) + $user_s + $system_s}
}

proc spread::check_log {path} {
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

# Columns as wrdata writes them: time din time dref time hit. The train's first slot must find
# din quiet, the counted slot must find hit low, and din minus dref must rise after the counted
# edge.
#
# The gain is the peak of din minus dref in the counted window above its level at rest, per
# electron. Every slot of a train carries the same charge and leaves din lower by the next one,
# and dref follows din a little through the discriminator's pair, so a tap offset moves the
# train's threshold by the offset over this gain, about 0.7 of din's own rise per electron.
proc spread::trial_result {columns vdd electrons counted} {
    variable lead
    variable inj_high
    variable baseline_limit
    if {[llength $columns] != 6} {
        error "trial data has [llength $columns] columns, not 6"
    }
    lassign $columns times din - dref - hit
    set stop [expr {$counted + $inj_high}]
    if {[lindex $times end] < $stop - 1e-9} {
        error [format "trial ends at %.0f ns, before the window closes at %.0f ns" \
            [expr {[lindex $times end] * 1e9}] [expr {$stop * 1e9}]]
    }

    set quiet [meas::window $times $din 0 $lead]
    set drift [expr {[meas::worst_max $quiet] - [meas::worst_min $quiet]}]
    if {$drift > $baseline_limit} {
        error [format "din moves %.3f mV in the %.0f ns before the first slot" \
            [expr {$drift * 1e3}] [expr {$lead * 1e9}]]
    }
    # Far above its threshold the pixel's hit can outlast a slot. The logic would then miss
    # this slot's edge, but the bisection only needs the side of the threshold, so such a
    # trial counts as fired.
    set held [expr {[meas::worst_max [meas::window $times $hit [expr {$counted - 20e-9}] $counted]] >= $vdd / 2.0}]

    set margin [lmap high $din low $dref {expr {$high - $low}}]
    set rest [meas::mean [meas::window $times $margin 0 $lead]]
    set start [lindex [meas::window $times $margin [expr {$counted - 10e-9}] $counted] end]
    set peak [meas::worst_max [meas::window $times $margin $counted $stop]]
    if {$peak <= $start} {
        error "din minus dref does not rise after the counted injection"
    }

    set fired $held
    foreach t [meas::crossings $times $hit [expr {$vdd / 2.0}] rise] {
        if {$t > $counted && $t <= $stop} {
            set fired 1
        }
    }
    dict create fired $fired \
        gain [expr {($peak - $rest) / $electrons}] \
        offset [expr {[lindex $dref 0] - [lindex $din 0]}]
}

# Replay of one bisection: the next trial's file, judged from its waveforms. The charge and the
# decision that ngspice logged must agree with the replay's.
proc spread::fires {setup job logged electrons} {
    variable last_fire
    variable last_trial
    variable trial_count
    set name [format "trial_%s_%d" [job_name $job] $trial_count]
    set entries [lmap entry $logged {
        if {[lindex $entry 0] == $trial_count} {set entry} else continue
    }]
    incr trial_count
    if {[llength $entries] != 1} {
        error "$name: ngspice logged no trial [expr {$trial_count - 1}] of [job_name $job]"
    }
    lassign [lindex $entries 0] - charge decision
    if {abs($charge - $electrons) > 0.02} {
        error [format "%s: ngspice ran %.2f e where the replay expects %.2f e" $name $charge $electrons]
    }
    set data [file join [dict get $setup dir] $name]
    if {[catch {trial_result [meas::read_wrdata $data] [dict get $setup vdd] $electrons \
            [counted_time $job]} result]} {
        error "$name ([format %.1f $electrons] e, [job_name $job]): $result"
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

# Trials that a deck logged for one job, as {step charge fired}.
proc spread::logged_trials {log job} {
    set name [job_name $job]
    set trials {}
    foreach line [split [meas::read_file $log] \n] {
        if {[regexp "^trial_$name\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s*\$" $line -> step charge fired]} {
            meas::numbers "trial_$name" [list $step $charge $fired]
            lappend trials [list [expr {int($step)}] $charge [expr {$fired > 0.5}]]
        }
    }
    return $trials
}

# Thresholds

# Bound trials would cost two more transients, so the bounds are checked from the outcome
# instead: a bisection that never fired, or fired at every trial, ran against a bound.
proc spread::by_transient {setup options job log} {
    variable last_fire
    variable last_trial
    variable trial_count
    set last_fire {}
    set last_trial {}
    set trial_count 0
    set logged [logged_trials $log $job]
    set low [dict get $options low]
    set high [dict get $options high]
    set outcomes {}
    for {set step 0} {$step < [dict get $options steps]} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set fired [fires $setup $job $logged $middle]
        lappend outcomes $fired
        if {$fired} {
            set high $middle
        } else {
            set low $middle
        }
    }
    if {$trial_count != [llength $logged]} {
        error "[job_name $job]: ngspice logged [llength $logged] trials, the replay used $trial_count"
    }
    if {0 ni $outcomes || 1 ni $outcomes} {
        set what [expr {1 in $outcomes ? "fired at every trial" : "never fired"}]
        error [format "%s: %s between %s and %s e (last trial: %.1f e, din minus dref rose %.3f mV from rest)" \
            [job_name $job] $what [dict get $options low] [dict get $options high] \
            [dict get $last_trial electrons] \
            [expr {[dict get $last_trial gain] * [dict get $last_trial electrons] * 1e3}]]
    }
    dict create threshold [expr {($low + $high) / 2.0}] \
        gain [dict get $last_fire gain] \
        offset [dict get $last_fire offset]
}

proc spread::offsets {log} {
    set names {}
    for {set code 0} {$code < 8} {incr code} {
        lappend names voff_c$code
    }
    dict values [meas::read_values $log $names]
}

proc spread::estimates {threshold code offsets gain} {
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

proc spread::mean_step {thresholds} {
    set steps {}
    foreach high [lrange $thresholds 0 end-1] low [lrange $thresholds 1 end] {
        lappend steps [expr {$high - $low}]
    }
    meas::mean $steps
}

# Main

proc spread::report {name value {digits 2}} {
    puts [format "%s = %.${digits}f" $name $value]
}

# Thresholds of every code in the steady train: one code bisected, the others from the trim
# taps' offsets over the train's gain. Returns the estimates, the gain and the noise of din minus
# dref (zero when the run leaves .noise out).
proc spread::train_thresholds {setup options noise} {
    variable offset_agreement
    set code [dict get $options code]
    set primary [job steady $code]
    set jobs [list $primary]
    if {[dict get $options all]} {
        for {set other 0} {$other < 8} {incr other} {
            if {$other != $code} {
                lappend jobs [job steady $other]
            }
        }
    }

    set log [run $setup search [search_deck $setup $options $jobs $noise]]
    set offsets [offsets $log]
    set noise_uv 0.0
    if {$noise} {
        set noise_uv [dict get [meas::read_values $log noise_margin_uv] noise_margin_uv]
    }
    set bisected [by_transient $setup $options $primary $log]
    set gain [dict get $bisected gain]
    set difference [expr {[lindex $offsets $code] - [dict get $bisected offset]}]
    if {abs($difference) > $offset_agreement} {
        error [format "offset at code %d is %.4f mV in the operating point and %.4f mV in the transient" \
            $code [expr {[lindex $offsets $code] * 1e3}] [expr {[dict get $bisected offset] * 1e3}]]
    }
    set estimates [estimates [dict get $bisected threshold] $code $offsets $gain]

    if {[dict get $options all]} {
        set errors {}
        foreach job [lrange $jobs 1 end] {
            set other [dict get $job code]
            set threshold [dict get [by_transient $setup $options $job $log] threshold]
            report thr_bisected_c$other $threshold
            lappend errors [expr {abs([lindex $estimates $other] - $threshold)}]
        }
        report est_error_e [meas::worst_max $errors]
    }
    dict create estimates $estimates gain $gain noise_uv $noise_uv
}

# The model of this corner and sample: its dynamics from a pulse run of the same pixel, its
# thresholds and noise from the train. The harness is built in the run folder.
proc spread::model_params {setup options estimates noise_e} {
    variable search_charge
    set dir [dict get $setup dir]
    set includes [lmap key [list header netlist {*}[dict get $setup levels]] {dict get $setup $key}]
    set log [run $setup pulse [model::pulse_deck $includes [dict get $setup vdd]]]
    set params [model::pulse_params $log [file join $dir pulse]]
    foreach threshold $estimates code {0 1 2 3 4 5 6 7} {
        dict set params thr_train_e$code $threshold
    }
    dict set params noise_e $noise_e
    dict set params seed [dict get $setup seed]
    dict set params charge_e $search_charge
    dict set params leak_na 1.0
    model::build $dir [dict get $options slots] [dict get $options searches]
    return $params
}

proc spread::model_file {setup name params} {
    set path [file join [dict get $setup dir] $name.params]
    model::write_params $path $params
    return $path
}

# One figure of the model's harness
proc spread::model_figure {setup path mode name args} {
    set figures [model::run [dict get $setup dir] $path $mode {*}$args]
    if {![dict exists $figures $name]} {
        error "the model's $mode run printed no $name"
    }
    dict get $figures $name
}

proc spread::main {arguments} {
    variable search_charge
    variable cpu_s
    set options [options $arguments]
    set setup [setup]
    set code [dict get $options code]

    if {[dict get $options memory]} {
        set first [job first $code]
        set fourth [job fourth $code]
        set log [run $setup memory [search_deck $setup $options [list $first $fourth] 0]]
        set thr_first [dict get [by_transient $setup $options $first $log] threshold]
        set thr_fourth [dict get [by_transient $setup $options $fourth $log] threshold]
        report thr_first_e $thr_first
        report thr_fourth_e $thr_fourth
        report memory_e [expr {abs($thr_first - $thr_fourth)}]
        report memory_code $code 0
        report cpu_s $cpu_s
        return
    }

    set model_run [dict get $options model]
    set train [train_thresholds $setup $options [expr {!$model_run}]]
    set estimates [dict get $train estimates]
    set gain [dict get $train gain]
    foreach threshold $estimates other {0 1 2 3 4 5 6 7} {
        report thr_c$other $threshold
    }
    set enc [expr {[dict get $train noise_uv] * 1e-6 / $gain}]
    set params [model_params $setup $options $estimates $enc]
    set noisy [model_file $setup noisy $params]
    set quiet [model_file $setup quiet [dict replace $params noise_e 0]]
    set quiet_code [model_figure $setup $quiet search code]

    if {$model_run} {
        # the model's trimmed threshold, in the train that arrives at the code from four codes
        # away, against the whole pixel in the same train in a run of its own
        set thr_model [model_figure $setup $quiet first thr_e code $quiet_code]
        set check [job first $quiet_code]
        set window [dict replace $options low [expr {$thr_model - 200}] high [expr {$thr_model + 200}] steps 6]
        set log [run $setup found [search_deck $setup $window [list $check] 0]]
        set thr_transistor [dict get [by_transient $setup $window $check $log] threshold]

        # an isolated injection from rest at the same code
        set thr_iso [model_figure $setup $quiet iso thr_e code $quiet_code]
        set check [job iso $quiet_code]
        set window [dict replace $options low [expr {$thr_iso - 400}] high [expr {$thr_iso + 400}] steps 7]
        set log [run $setup isolated [search_deck $setup $window [list $check] 0]]
        set thr_iso_transistor [dict get [by_transient $setup $window $check $log] threshold]

        report model_code $quiet_code 0
        report thr_model_e $thr_model
        report thr_transistor_e $thr_transistor
        report thr_error_e [expr {abs($thr_model - $thr_transistor)}]
        report found_error_e [expr {abs($thr_transistor - [lindex $estimates $quiet_code])}]
        report thr_iso_e $thr_iso
        report thr_iso_transistor_e $thr_iso_transistor
        report iso_error_e [expr {abs($thr_iso - $thr_iso_transistor)}]
        report iso_minus_train_e [expr {$thr_iso_transistor - $thr_transistor}]
        report cpu_s $cpu_s
        return
    }

    set search [model::run [dict get $setup dir] $noisy search]
    foreach name {code range} {
        if {![dict exists $search $name]} {
            error "the model's search printed no $name"
        }
    }
    set trim_code [dict get $search code]
    set model_thresholds {}
    foreach other {0 1 2 3 4 5 6 7} {
        lappend model_thresholds [model_figure $setup $quiet train thr_e code $other]
    }
    set out_of_range [expr {[lindex $model_thresholds 0] < $search_charge
        || [lindex $model_thresholds 7] > $search_charge}]

    # untrimmed: halfway between codes 3 and 4, the middle of the trim range
    report thr_raw_e [expr {([lindex $model_thresholds 3] + [lindex $model_thresholds 4]) / 2.0}]
    report thr_trim_e [lindex $model_thresholds $trim_code]
    report trim_code $trim_code 0
    report range_flag [dict get $search range] 0
    report thr_quiet_e [lindex $model_thresholds $quiet_code]
    report quiet_code $quiet_code 0
    report out_of_range $out_of_range 0
    report step_e [mean_step $model_thresholds]
    report train_gain_uv_per_e [expr {$gain * 1e6}] 4
    report noise_margin_uv [dict get $train noise_uv]
    report enc_e $enc
    report bisected_code $code 0
    report cpu_s $cpu_s
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spread::main $::argv} message]} {
        puts stderr "spread: $message"
        exit 1
    }
}
