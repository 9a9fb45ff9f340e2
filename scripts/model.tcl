# Parameters of the real-number pixel model from transistor runs, and the model's own runs

source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable electron 1.602e-19

    # pulse run: a small injection through the inj block, then a large detector hit
    variable small_e 1500.0
    variable large_e 20000.0
    variable inj_rise 0.3e-6
    variable inj_fall 1.0e-6
    variable hit_time 2.2e-6
    variable hit_width 10e-9
    variable stop 3.4e-6

    # leakage of the second operating point: at 20 nA the operating point at ss_cold does not
    # converge and falls back to a transient one
    variable leak_high_na 10.0

    # parameter file keys, in the order they are written
    variable keys {
        gain_sfo_v_per_e tau_f_s slope_v_per_s couple tau_hp_s follow leak_v_per_na leak_na
        thr_train_e0 thr_train_e1 thr_train_e2 thr_train_e3
        thr_train_e4 thr_train_e5 thr_train_e6 thr_train_e7
        noise_e seed charge_e
    }
    variable pulse_keys {gain_sfo_v_per_e tau_f_s slope_v_per_s couple tau_hp_s follow leak_v_per_na}

    variable sources {csa.sv acc.sv trim.sv disc.sv inj.sv pixel_model.sv model_bench.sv}
    variable run_limit_s 600
}

# Decks

proc model::pwl {points} {
    meas::numbers "pwl points" $points
    set fields {}
    foreach value $points {
        lappend fields [format %.6g $value]
    }
    return "pwl([join $fields { }])"
}

# Detector current pulses of the given charges at the given times, 10 ns each.
proc model::hit_points {hits} {
    variable electron
    variable hit_width
    set points {0 0}
    foreach {time electrons} $hits {
        set current [expr {$electrons * $electron / $hit_width}]
        lappend points $time 0 [expr {$time + 1e-9}] $current \
            [expr {$time + $hit_width}] $current [expr {$time + $hit_width + 1e-9}] 0
    }
    return $points
}

# The whole pixel at code 3 with the bench parts of the spread bench: 1 uA into ibias, vcal
# through 1k at the given charge, the 200 fF detector with 1 nA, every input through 1k.
proc model::netlist {title includes vdd vcal_e hits inj_points} {
    meas::numbers "supply" [list $vdd]
    meas::numbers "vcal charge" [list $vcal_e]
    if {[llength $includes] == 0} {
        error "$title: no netlist to include"
    }
    set lines [list $title]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines "" \
        "vsup vdd 0 $vdd" \
        "ib vdd ibias 1u" \
        "" \
        "* injected charge: the inj block's MIM (1.14u x 1.145u) at this corner's capacitance" \
        ".param cinj={cap_carea*1.14*1.145 + 80e-18*(1.14+1.145)}" \
        ".param epv={cinj/1.602e-19}" \
        "vcalsrc vcals 0 {$vcal_e/epv}" \
        "rcal vcals vcal 1k" \
        "" \
        "cdet pad 0 200f" \
        "ileak pad 0 1n" \
        "ihit pad 0 [pwl [hit_points $hits]]" \
        "" \
        "* code 3" \
        "vcode2 code2s 0 0" \
        "vcode1 code1s 0 $vdd" \
        "vcode0 code0s 0 $vdd" \
        "rcode2 code2s code2 1k" \
        "rcode1 code1s code1 1k" \
        "rcode0 code0s code0 1k" \
        "vinj injs 0 [pwl $inj_points]" \
        "rinj injs inj 1k" \
        "vrst rsts 0 $vdd" \
        "rrst rsts rst_n 1k" \
        "" \
        "xpix vdd 0 ibias vcal pad inj rst_n code2 code1 code0 hit pixel" \
        "chit hit 0 5f"
    join $lines \n
}

# The operating point with the tap offsets (each trim tap over din, code 3 applied), one
# transient with the small injection and, once the pixel has settled, the large hit, then
# operating points at 0 and 10 nA of leakage. The transient comes right after the first
# operating point because at ss_cold its own operating point did not converge after the
# leakage had been altered.
proc model::pulse_deck {includes vdd} {
    variable small_e
    variable large_e
    variable inj_rise
    variable inj_fall
    variable hit_time
    variable stop
    variable leak_high_na

    set lines [list [netlist "pixel pulse response for the model's parameters" $includes $vdd $small_e \
        [list $hit_time $large_e] [list 0 0 $inj_rise 0 [expr {$inj_rise + 1e-9}] $vdd \
        $inj_fall $vdd [expr {$inj_fall + 1e-9}] 0]]]
    lappend lines "" ".control" "set num_threads=1" "set numdgt=10" "op" \
        "let margin_leak1 = v(xpix.din) - v(xpix.dref)" "print margin_leak1"
    for {set code 0} {$code < 8} {incr code} {
        lappend lines "let voff_c$code = v(xpix.xtrim.t$code) - v(xpix.din)" "print voff_c$code"
    }
    lappend lines \
        "save v(xpix.sfo) v(xpix.din) v(xpix.dref) v(hit)" \
        "tran 1n [format %.6g $stop] 0 2n" \
        "wrdata pulse v(xpix.sfo) v(xpix.din) v(xpix.dref) v(hit)" \
        "alter ileak dc=0" \
        "op" \
        "let margin_leak0 = v(xpix.din) - v(xpix.dref)" \
        "print margin_leak0" \
        "alter ileak dc=[format %g [expr {$leak_high_na * 1e-9}]]" \
        "op" \
        "let margin_leak_high = v(xpix.din) - v(xpix.dref)" \
        "print margin_leak_high" \
        ".endc" \
        ".end" ""
    join $lines \n
}

proc model::offsets {log} {
    set names {}
    for {set code 0} {$code < 8} {incr code} {
        lappend names voff_c$code
    }
    dict values [meas::read_values $log $names]
}

# Pulse measurements

# Time of the first crossing of level in the given direction at or after start.
proc model::first_crossing {times values level direction start what} {
    foreach t [meas::crossings $times $values $level $direction] {
        if {$t >= $start} {
            return $t
        }
    }
    error "$what: no $direction through [format %.4g $level] after [format %.0f [expr {$start * 1e9}]] ns"
}

# Index and value of the largest sample between start and stop.
proc model::peak {times values start stop what} {
    set best -1
    set index 0
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop && ($best < 0 || $v > [lindex $values $best])} {
            set best $index
        }
        incr index
    }
    if {$best < 0} {
        error "$what: no sample between [format %.0f [expr {$start * 1e9}]] and [format %.0f [expr {$stop * 1e9}]] ns"
    }
    list [lindex $times $best] [lindex $values $best] $best
}

proc model::level_before {times values time what limit} {
    set quiet [meas::window $times $values [expr {$time - 100e-9}] [expr {$time - 1e-9}]]
    set spread [expr {[meas::worst_max $quiet] - [meas::worst_min $quiet]}]
    if {$spread > $limit} {
        error [format "%s moves %.3f mV in the 100 ns before %.0f ns" $what [expr {$spread * 1e3}] [expr {$time * 1e9}]]
    }
    meas::mean $quiet
}

# The model's own return, dv/dt = -slope tanh(v / (slope tau)), takes
# tau ln(sinh(v1 / w) / sinh(v2 / w)) with w = slope tau to fall from v1 to v2.
proc model::return_time {high low slope tau} {
    set width [expr {$slope * $tau}]
    set x1 [expr {$high / $width}]
    set x2 [expr {$low / $width}]
    # ln sinh x, without overflow far outside the linear range
    set ln1 [expr {$x1 > 20 ? $x1 - log(2.0) : log(sinh($x1))}]
    set ln2 [expr {$x2 > 20 ? $x2 - log(2.0) : log(sinh($x2))}]
    expr {$tau * ($ln1 - $ln2)}
}

# Bisection on a log scale of the x at which script gives target; rising says whether the
# script's value grows with x (a time constant) or falls (a slope).
proc model::solve {low high target rising script} {
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set value [uplevel 1 [list apply [list x $script] $middle]]
        if {($value > $target) == $rising} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {sqrt($low * $high)}
}

# tau_f and slope together: the small pulse's time from its edge down to 1/e of its peak, and
# the large hit's time from its edge down to half its step, both as the model's return takes them.
proc model::return_params {small_step small_time large_step large_time} {
    meas::numbers "return times" [list $small_step $small_time $large_step $large_time]
    foreach value [list $small_step $small_time $large_step $large_time] {
        if {$value <= 0} {
            error "return times: $value is not positive"
        }
    }
    set tau $small_time
    for {set round 0} {$round < 30} {incr round} {
        set slope [solve 1e3 1e12 $large_time 0 \
            "::model::return_time $large_step [expr {0.5 * $large_step}] \$x $tau"]
        set tau [solve 1e-12 1e-3 $small_time 1 \
            "::model::return_time $small_step [expr {$small_step / exp(1.0)}] $slope \$x"]
    }
    list $tau $slope
}

# Least-squares time constant of a high-pass: response(t) - response(t0) =
# gain (drive(t) - drive(t0)) - (1/tau) integral of response, over start to stop.
proc model::fit_high_pass {times drive response gain start stop} {
    set first 1
    set area 0.0
    set numerator 0.0
    set denominator 0.0
    foreach t $times d $drive r $response {
        if {$t < $start || $t > $stop} {
            continue
        }
        if {$first} {
            lassign [list $t $d $r $t $r 0] t0 d0 r0 previous_t previous_r first
            continue
        }
        set area [expr {$area + 0.5 * ($r + $previous_r) * ($t - $previous_t)}]
        set miss [expr {$gain * ($d - $d0) - ($r - $r0)}]
        set numerator [expr {$numerator + $miss * $area}]
        set denominator [expr {$denominator + $area * $area}]
        lassign [list $t $r] previous_t previous_r
    }
    if {$first || $denominator <= 0} {
        error "high-pass fit: no samples between [format %.0f [expr {$start * 1e9}]] and [format %.0f [expr {$stop * 1e9}]] ns"
    }
    if {$numerator <= 0} {
        error "high-pass fit: the response does not decay"
    }
    expr {$denominator / $numerator}
}

# Parameters from the pulse run's log and waveforms (columns: time sfo time din time dref time hit).
proc model::pulse_params {log data} {
    variable small_e
    variable inj_rise
    variable inj_fall
    variable hit_time
    variable leak_high_na

    set values [meas::read_values $log {margin_leak0 margin_leak_high}]
    set columns [meas::read_wrdata $data]
    if {[llength $columns] != 8} {
        error "$data: [llength $columns] columns, not 8 (time sfo time din time dref time hit)"
    }
    lassign $columns times sfo - din - dref
    set margin [lmap high $din low $dref {expr {$high - $low}}]
    if {[lindex $times end] < $hit_time + 400e-9} {
        error [format "%s ends at %.0f ns, before the large hit has returned" $data [expr {[lindex $times end] * 1e9}]]
    }

    # small pulse: step and coupling at the peaks, dref's share where din minus dref peaks
    set sfo_rest [level_before $times $sfo $inj_rise "sfo" 0.2e-3]
    set din_rest [level_before $times $din $inj_rise "din" 0.2e-3]
    set dref_rest [level_before $times $dref $inj_rise "dref" 0.2e-3]
    set margin_rest [expr {$din_rest - $dref_rest}]
    set high_end [expr {$inj_fall - 1e-9}]
    lassign [peak $times $sfo $inj_rise $high_end "sfo"] - sfo_peak
    lassign [peak $times $din $inj_rise $high_end "din"] - din_peak
    lassign [peak $times $margin $inj_rise $high_end "din minus dref"] margin_time - margin_index
    set small_step [expr {$sfo_peak - $sfo_rest}]
    if {$small_step <= 0 || $din_peak <= $din_rest} {
        error "sfo or din does not rise after the injection"
    }
    set gain [expr {$small_step / $small_e}]
    set couple [expr {($din_peak - $din_rest) / $small_step}]
    set din_there [expr {[lindex $din $margin_index] - $din_rest}]
    set follow [expr {([lindex $dref $margin_index] - $dref_rest) / $din_there}]
    set small_time [expr {[first_crossing $times $sfo [expr {$sfo_rest + $small_step / exp(1.0)}] \
        fall $inj_rise "sfo after the injection"] - $inj_rise}]

    # large hit: the time to half its step, and din minus dref against the high-pass of sfo from
    # its peak until it first comes back to rest
    set large_rest [level_before $times $sfo $hit_time "sfo" 3e-3]
    set large_margin_rest [level_before $times $margin $hit_time "din minus dref" 3e-3]
    lassign [peak $times $sfo $hit_time [expr {$hit_time + 400e-9}] "sfo"] - large_peak
    set large_step [expr {$large_peak - $large_rest}]
    if {$large_step <= 4 * $small_step} {
        error [format "the large hit steps sfo by %.1f mV, not far above the small pulse's %.1f mV" \
            [expr {$large_step * 1e3}] [expr {$small_step * 1e3}]]
    }
    set large_time [expr {[first_crossing $times $sfo [expr {$large_rest + 0.5 * $large_step}] \
        fall $hit_time "sfo after the large hit"] - $hit_time}]
    lassign [return_params $small_step $small_time $large_step $large_time] tau_f slope

    set large_margin [lmap value $margin {expr {$value - $large_margin_rest}}]
    lassign [peak $times $large_margin $hit_time [expr {$hit_time + 400e-9}] "din minus dref"] large_margin_time
    set back [first_crossing $times $large_margin 0.0 fall $large_margin_time "din minus dref after the large hit"]
    set tau_hp [fit_high_pass $times $sfo $large_margin [expr {(1.0 - $follow) * $couple}] \
        $large_margin_time $back]

    set leak [expr {([dict get $values margin_leak_high] - [dict get $values margin_leak0]) / $leak_high_na}]

    set result [dict create gain_sfo_v_per_e $gain tau_f_s $tau_f slope_v_per_s $slope couple $couple \
        tau_hp_s $tau_hp follow $follow leak_v_per_na $leak]
    dict for {name value} $result {
        if {![meas::is_number $value]} {
            error "pulse parameters: $name is '$value'"
        }
    }
    return $result
}

# Parameter file

proc model::write_params {path params} {
    variable keys
    foreach name [dict keys $params] {
        if {$name ni $keys} {
            error "model parameters: unknown key '$name'"
        }
    }
    set lines {}
    foreach name $keys {
        if {![dict exists $params $name]} {
            error "model parameters: no value for '$name'"
        }
        set value [dict get $params $name]
        if {$name eq "seed"} {
            if {![string is integer -strict $value] || $value < 0} {
                error "model parameters: seed '$value' is not a count"
            }
            lappend lines "$name $value"
        } else {
            meas::numbers "model parameter $name" [list $value]
            lappend lines [format "%s %.10g" $name $value]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Building and running the model

# The logic's slot length and number of searches are the harness's parameters.
proc model::build {dir {slots 4} {searches 3}} {
    variable root
    variable sources
    file mkdir $dir
    set files [lmap name $sources {file join $root model $name}]
    lappend files [file join $root rtl calib.sv]
    set output [file join $dir model.vvp]
    file delete -- $output
    foreach value [list $slots $searches] {
        if {![string is integer -strict $value] || $value < 1} {
            error "model build: '$value' is not a positive count"
        }
    }
    set parameters [list -Pmodel_bench.SLOT_CYCLES=$slots -Pmodel_bench.SEARCHES=$searches]
    if {[catch {exec iverilog -g2012 {*}$parameters -o $output {*}$files 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {![file exists $output]} {
        error "iverilog wrote no $output"
    }
    return $output
}

# Figures that each mode must print; tot adds one per charge.
proc model::expected {mode arguments} {
    switch -- $mode {
        search {
            return {code range cycles}
        }
        train - first - iso {
            return {thr_e trip_mv train_gain_uv_per_e}
        }
        tot {
            if {![dict exists $arguments charges]} {
                error "model tot: no charges"
            }
            set names {}
            set count [llength [split [dict get $arguments charges] ,]]
            for {set index 0} {$index < $count} {incr index} {
                lappend names tot_ns_$index
            }
            return $names
        }
        default {
            error "unknown model mode '$mode' (known: search train first iso tot)"
        }
    }
}

# Runs the model built in dir; arguments are plusarg names and values (code 3 charges 2000,5000).
proc model::run {dir params mode args} {
    variable run_limit_s
    if {[llength $args] % 2} {
        error "model run: arguments '$args' are not name and value pairs"
    }
    set program [file join $dir model.vvp]
    foreach path [list $program $params] {
        if {![file readable $path]} {
            error "model run: cannot read $path"
        }
    }
    set plusargs [list +params=[file normalize $params] +mode=$mode]
    foreach {name value} $args {
        lappend plusargs +$name=$value
    }
    set names [expected $mode $args]

    if {[catch {exec timeout $run_limit_s vvp -n $program {*}$plusargs 2>@1} output options]} {
        error "model $mode [join $args { }] failed: [string trim $output]"
    }
    parse_figures $output $names "model $mode [join $args { }]"
}

proc model::parse_figures {output names what} {
    set figures [dict create]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value] || ![meas::is_number $value]} {
            error "$what: unexpected line '$line'"
        }
        if {[dict exists $figures $name]} {
            error "$what: $name printed twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$what: no figure $name"
        }
    }
    return $figures
}
