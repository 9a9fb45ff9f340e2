# Tests of scripts/model.tcl and of the model it builds

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts model.tcl]
set cases [file normalize [file join $here .. cases]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc tcl::mathfunc::asinh {y} {
    set magnitude [expr {log(abs($y) + sqrt($y * $y + 1.0))}]
    expr {$y < 0 ? -$magnitude : $magnitude}
}

# Pulse run in wrdata layout, made by the model's own equations on a 0.5 ns grid: sfo steps by
# gain times the charge at each edge and returns as dv/dt = -slope tanh(v / (slope tau_f)),
# din is couple times sfo through a high-pass of tau_hp, dref follows din by follow. The edges
# are those of model::pulse_deck; with swap, the small pulse falls first.
proc synthetic_pulse {path gain tau_f slope couple tau_hp follow {swap 0}} {
    set dt 0.5e-9
    set width [expr {$slope * $tau_f}]
    set small [expr {$gain * $model::small_e * ($swap ? -1 : 1)}]
    set large [expr {$gain * $model::large_e}]
    set events [list $model::inj_rise $small $model::inj_fall [expr {-$small}] $model::hit_time $large]
    set sfo 0.0
    set din 0.0
    set next 0
    set lines {}
    for {set k 0} {$k * $dt <= $model::stop + 1e-12} {incr k} {
        set t [expr {$k * $dt}]
        set start $sfo
        set x [expr {$sfo / $width}]
        if {abs($x) > 20} {
            set y [expr {abs($x) - $dt / $tau_f}]
            set x [expr {($x > 0 ? 1 : -1) * ($y > 20 ? $y : asinh(0.5 * exp($y)))}]
        } else {
            set x [expr {asinh(sinh($x) * exp(-$dt / $tau_f))}]
        }
        set sfo [expr {$x * $width}]
        set din [expr {$din * exp(-$dt / $tau_hp) + $couple * ($sfo - $start) * exp(-0.5 * $dt / $tau_hp)}]
        while {$next < [llength $events] && $t >= [lindex $events $next] - 1e-15} {
            set step [lindex $events [expr {$next + 1}]]
            set sfo [expr {$sfo + $step}]
            set din [expr {$din + $couple * $step}]
            incr next 2
        }
        lappend lines [format "%.6e %.9e %.6e %.9e %.6e %.9e %.6e %.3e" $t [expr {0.19 + $sfo}] \
            $t [expr {0.6 + $din}] $t [expr {0.6158 + $follow * $din}] $t 0.0]
    }
    write_text $path [join $lines \n]\n
}

set pulse_data [file join $scratch pulse]
synthetic_pulse $pulse_data 18e-6 250e-9 0.3e6 0.8 125e-9 0.1
set params [model::pulse_params [file join $cases model_pulse.log] $pulse_data]

# Deck

test deck-1.1 {title line first, one thread, the whole pixel at code 3} -body {
    set deck [model::pulse_deck {/kit/header.spice /run/cells.spice} 1.2]
    set lines [split $deck \n]
    list [string match {*model's parameters} [lindex $lines 0]] \
        [lindex $lines 1] [lindex $lines 2] \
        [expr {"set num_threads=1" in $lines}] \
        [expr {"xpix vdd 0 ibias vcal pad inj rst_n code2 code1 code0 hit pixel" in $lines}] \
        [expr {"vcode2 code2s 0 0" in $lines && "vcode1 code1s 0 1.2" in $lines && "vcode0 code0s 0 1.2" in $lines}] \
        [expr {"cdet pad 0 200f" in $lines && "ileak pad 0 1n" in $lines && "ib vdd ibias 1u" in $lines}]
} -result {1 {.include /kit/header.spice} {.include /run/cells.spice} 1 1 1 1}

test deck-1.2 {1500 e on vcal, 20000 e from the detector source, inj high for 0.7 us} -body {
    set deck [model::pulse_deck {/kit/header.spice} 1.2]
    list [regexp {\nvcalsrc vcals 0 \{1500\.0/epv\}\n} $deck] \
        [regexp {\nihit pad 0 pwl\(0 0 2\.2e-06 0 2\.201e-06 3\.204e-07 2\.21e-06 3\.204e-07 2\.211e-06 0\)\n} $deck] \
        [regexp {\nvinj injs 0 pwl\(0 0 3e-07 0 3\.01e-07 1\.2 1e-06 1\.2 1\.001e-06 0\)\n} $deck]
} -result {1 1 1}

test deck-1.3 {operating point at 1 nA, the transient written out, then 0 and 10 nA} -body {
    set deck [model::pulse_deck {/kit/header.spice} 1.08]
    list [regexp -all {\nop\n} $deck] \
        [regexp {\nop\n.*print voff_c7\n.*\ntran 1n 3\.4e-06 0 2n\nwrdata pulse v\(xpix\.sfo\) v\(xpix\.din\) v\(xpix\.dref\) v\(hit\)\nalter ileak dc=0\nop\n.*alter ileak dc=1e-08\nop\n} $deck] \
        [regexp -all {print voff_c[0-7]\n} $deck] \
        [string match "*\n.end\n" $deck]
} -result {3 1 8 1}

test deck-2.1 {nothing to include} -body {
    model::pulse_deck {} 1.2
} -returnCodes error -match glob -result {*no netlist to include}

test deck-2.2 {supply that is not a number} -body {
    model::pulse_deck {/kit/header.spice} {}
} -returnCodes error -match glob -result {supply*}

# Pulse measurements

test pulse-1.1 {known gain, coupling and share of dref} -body {
    list [relative [dict get $params gain_sfo_v_per_e] 18e-6 0.002] \
        [relative [dict get $params couple] 0.8 0.002] \
        [near [dict get $params follow] 0.1 0.002]
} -result {1 1 1}

test pulse-1.2 {known return: tau_f and slope solved together} -body {
    list [relative [dict get $params tau_f_s] 250e-9 0.01] \
        [relative [dict get $params slope_v_per_s] 0.3e6 0.01]
} -result {1 1}

test pulse-1.3 {known high-pass of din minus dref after the large hit} -body {
    relative [dict get $params tau_hp_s] 125e-9 0.02
} -result 1

test pulse-1.4 {leakage shift with its sign, both signs} -body {
    set negative [file join $scratch negative.log]
    write_text $negative [string map {"margin_leak_high = -1.5380000000e-02" "margin_leak_high = -1.6180000000e-02"} \
        [meas::read_file [file join $cases model_pulse.log]]]
    list [format %.3g [dict get $params leak_v_per_na]] \
        [format %.3g [dict get [model::pulse_params $negative $pulse_data] leak_v_per_na]]
} -result {4e-05 -4e-05}

test pulse-1.5 {a pixel with twice the slope and half the high-pass} -body {
    set other [file join $scratch pulse_other]
    synthetic_pulse $other 18e-6 250e-9 0.6e6 0.8 62.5e-9 0.1
    set result [model::pulse_params [file join $cases model_pulse.log] $other]
    list [relative [dict get $result slope_v_per_s] 0.6e6 0.01] \
        [relative [dict get $result tau_hp_s] 62.5e-9 0.02] \
        [relative [dict get $result tau_f_s] 250e-9 0.01]
} -result {1 1 1}

test pulse-1.6 {only the names the model reads} -body {
    lsort [dict keys $params]
} -result [lsort $model::pulse_keys]

test pulse-2.1 {small pulse of the wrong sign} -body {
    set swapped [file join $scratch pulse_swapped]
    synthetic_pulse $swapped 18e-6 250e-9 0.3e6 0.8 125e-9 0.1 1
    model::pulse_params [file join $cases model_pulse.log] $swapped
} -returnCodes error -result {sfo or din does not rise after the injection}

test pulse-2.2 {log without the operating point at 10 nA} -body {
    model::pulse_params [file join $cases model_pulse_no_high.log] $pulse_data
} -returnCodes error -match glob -result {*no value for 'margin_leak_high'}

test pulse-2.3 {waveforms with too few columns} -body {
    model::pulse_params [file join $cases model_pulse.log] [file join $cases wrdata_two.dat]
} -returnCodes error -match glob -result {*columns, not 8*}

test pulse-2.4 {waveforms that stop before the large hit returns} -body {
    set short [file join $scratch pulse_short]
    set lines [split [string trim [meas::read_file $pulse_data]] \n]
    write_text $short [join [lrange $lines 0 4600] \n]\n
    model::pulse_params [file join $cases model_pulse.log] $short
} -returnCodes error -match glob -result {*before the large hit has returned}

test pulse-2.5 {missing waveform file} -body {
    model::pulse_params [file join $cases model_pulse.log] [file join $scratch nothing]
} -returnCodes error -match glob -result {cannot read*}

test pulse-2.6 {pixel not at rest before the injection} -body {
    set moving [file join $scratch pulse_moving]
    set lines {}
    foreach line [split [string trim [meas::read_file $pulse_data]] \n] {
        lassign $line t sfo
        if {$t < 0.3e-6} {
            set sfo [expr {$sfo + $t * 1e4}]
        }
        lappend lines [lreplace $line 1 1 $sfo]
    }
    write_text $moving [join $lines \n]\n
    model::pulse_params [file join $cases model_pulse.log] $moving
} -returnCodes error -match glob -result {sfo moves * mV in the 100 ns before 300 ns}

test return-1.1 {the return's time, inside and far outside the linear range} -body {
    list [relative [model::return_time 1e-3 [expr {1e-3 / exp(1)}] 1e6 100e-9] 100e-9 0.001] \
        [relative [model::return_time 30.0 20.0 1e6 100e-9] 10e-6 0.001]
} -result {1 1}

# Parameter file

test params-1.1 {every key in order} -body {
    set all [dict create]
    foreach name $model::keys {
        dict set all $name 1.5
    }
    dict set all seed 3
    set path [model::write_params [file join $scratch all.params] $all]
    set lines [split [string trim [meas::read_file $path]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 17]
} -result {19 {gain_sfo_v_per_e 1.5} {seed 3}}

test params-2.1 {missing key} -body {
    model::write_params [file join $scratch bad.params] [dict remove $all tau_hp_s]
} -returnCodes error -result {model parameters: no value for 'tau_hp_s'}

test params-2.2 {unknown key} -body {
    model::write_params [file join $scratch bad.params] [dict replace $all tau_dref_s 1e-9]
} -returnCodes error -result {model parameters: unknown key 'tau_dref_s'}

test params-2.3 {value that is not a number} -body {
    model::write_params [file join $scratch bad.params] [dict replace $all couple nan]
} -returnCodes error -match glob -result {*'nan' is not a number}

test params-2.4 {seed that is not a count} -body {
    model::write_params [file join $scratch bad.params] [dict replace $all seed 2.5]
} -returnCodes error -result {model parameters: seed '2.5' is not a count}

# Figures that the harness prints

test figures-1.1 {comments and figures} -body {
    model::parse_figures "# a comment\nthr_e = 1500.0004\n\ntrip_mv = 16.9\ntrain_gain_uv_per_e = 12.6\n" \
        [model::expected train {code 3}] test
} -result {thr_e 1500.0004 trip_mv 16.9 train_gain_uv_per_e 12.6}

test figures-2.1 {an unparsed line} -body {
    model::parse_figures "thr_e = 1500\nmodel_bench.sv:12: \$finish called\n" thr_e test
} -returnCodes error -match glob -result {test: unexpected line*}

test figures-2.2 {a missing figure} -body {
    model::parse_figures "code = 3\nrange = 0\n" [model::expected search {}] test
} -returnCodes error -result {test: no figure cycles}

test figures-2.3 {one time over threshold for each charge} -body {
    model::parse_figures "tot_ns_0 = 40\n" [model::expected tot {code 3 charges 2000,5000}] test
} -returnCodes error -result {test: no figure tot_ns_1}

test figures-2.4 {a figure that is not a number} -body {
    model::parse_figures "thr_e = nan\n" thr_e test
} -returnCodes error -match glob -result {test: unexpected line*}

test figures-2.5 {unknown mode} -body {
    model::expected sweep {}
} -returnCodes error -match glob -result {unknown model mode 'sweep'*}

# The model itself

set build [file join $scratch build]
model::build $build
set good [file join $cases model_good.params]

test run-1.1 {the train reproduces the file's thresholds within 1 e} -body {
    set misses {}
    foreach code {0 3 7} expected {1670 1415 1075} {
        set found [dict get [model::run $build $good train code $code] thr_e]
        if {![near $found $expected 1.0]} {
            lappend misses "code $code: $found"
        }
    }
    set misses
} -result {}

test run-1.2 {noiseless search: code 2 is the smallest below 1500 e} -body {
    model::run $build $good search
} -result {code 2 range 0 cycles 230}

test run-1.3 {no code fires: code 7 with its own step, and range} -body {
    set path [file join $scratch high.params]
    set text [meas::read_file $good]
    for {set code 0} {$code < 8} {incr code} {
        regsub "\nthr_train_e$code \[^\n\]*" $text "\nthr_train_e$code [expr {2400 - 50 * $code}]" text
    }
    write_text $path $text
    model::run $build $path search
} -result {code 7 range 1 cycles 250}

test run-1.4 {a change four codes before is forgotten, since dref follows at once} -body {
    expr {[dict get [model::run $build $good first code 3] thr_e] - [dict get [model::run $build $good train code 3] thr_e]}
} -result 0.0

test run-1.5 {isolated hit against the train: each slot leaves the next one lower} -body {
    set iso [dict get [model::run $build $good iso code 3] thr_e]
    list [expr {$iso < 1415}] [expr {$iso > 1300}]
} -result {1 1}

# With sfo held (a return far slower than the pulse), din minus dref decays with tau_hp alone,
# so ToT = tau_hp ln(peak / trip) with peak = (1 - follow) couple gain Q.
test run-1.6 {known time over threshold of a held step} -body {
    set path [file join $scratch held.params]
    set text [meas::read_file $good]
    regsub {\ntau_f_s [^\n]*} $text "\ntau_f_s 1" text
    regsub {\nslope_v_per_s [^\n]*} $text "\nslope_v_per_s 1e6" text
    write_text $path $text
    set trip [expr {[dict get [model::run $build $path train code 3] trip_mv] * 1e-3}]
    set figures [model::run $build $path tot code 3 charges 5000,20000]
    set misses {}
    foreach index {0 1} charge {5000 20000} {
        set expected [expr {125.0 * log(0.9 * 0.8 * 18e-6 * $charge / $trip)}]
        if {![near [dict get $figures tot_ns_$index] $expected 1.0]} {
            lappend misses "$charge e: [dict get $figures tot_ns_$index] ns against $expected"
        }
    }
    set misses
} -result {}

# With din following sfo (a high-pass far slower than the return), ToT is the model's return
# time from the step down to trip / ((1 - follow) couple).
test run-1.7 {known time over threshold of the constant-current return} -body {
    set path [file join $scratch slow.params]
    set text [meas::read_file $good]
    regsub {\ntau_hp_s [^\n]*} $text "\ntau_hp_s 1" text
    write_text $path $text
    set trip [expr {[dict get [model::run $build $path train code 3] trip_mv] * 1e-3}]
    set figures [model::run $build $path tot code 3 charges 20000]
    set expected [expr {1e9 * [model::return_time [expr {18e-6 * 20000}] [expr {$trip / 0.72}] 0.3e6 250e-9]}]
    near [dict get $figures tot_ns_0] $expected 1.0
} -result 1

test run-1.8 {noise: one seed repeats, and noise moves the search} -body {
    set path [file join $scratch noisy.params]
    set text [meas::read_file $good]
    regsub {\nnoise_e [^\n]*} $text "\nnoise_e 300" text
    write_text $path $text
    set codes {}
    foreach seed {1 1 2 3 4} {
        regsub {\nseed [^\n]*} $text "\nseed $seed" text
        write_text $path $text
        lappend codes [dict get [model::run $build $path search] code]
    }
    list [expr {[lindex $codes 0] == [lindex $codes 1]}] [expr {[llength [lsort -unique $codes]] > 1}]
} -result {1 1}

test run-2.1 {missing key} -body {
    model::run $build [file join $cases model_missing.params] train code 3
} -returnCodes error -match glob -result {*no value for 'tau_hp_s'*}

test run-2.2 {unknown key} -body {
    model::run $build [file join $cases model_unknown.params] train code 3
} -returnCodes error -match glob -result {*unknown key 'tau_dref_s'*}

test run-2.3 {repeated key} -body {
    model::run $build [file join $cases model_repeated.params] train code 3
} -returnCodes error -match glob -result {*key 'couple' given twice*}

test run-2.4 {value that is not a number} -body {
    model::run $build [file join $cases model_text.params] train code 3
} -returnCodes error -match glob -result {*tau_f_s '250ns' is not a number*}

test run-2.5 {seed that is not a count} -body {
    model::run $build [file join $cases model_seed.params] train code 3
} -returnCodes error -match glob -result {*seed '7.5' is not a count*}

test run-2.6 {code out of range} -body {
    model::run $build $good iso code 8
} -returnCodes error -match glob -result {*code '8' is not 0 to 7*}

test run-2.7 {missing parameter file} -body {
    model::run $build [file join $scratch nothing.params] search
} -returnCodes error -match glob -result {model run: cannot read*}

test run-2.8 {charge that is not a number} -body {
    model::run $build $good tot code 3 charges 2000,lots
} -returnCodes error -match glob -result {*charge 'lots' is not a number*}

test run-2.9 {arguments without values} -body {
    model::run $build $good train code
} -returnCodes error -match glob -result {*not name and value pairs}

test build-2.1 {a model source that does not compile} -setup {
    set saved $model::sources
    set model::sources [linsert $saved 0 nothing.sv]
} -body {
    model::build [file join $scratch broken]
} -cleanup {
    set model::sources $saved
} -returnCodes error -match glob -result {iverilog failed*}

test build-2.2 {no searches} -body {
    model::build [file join $scratch none] 4 0
} -returnCodes error -result {model build: '0' is not a positive count}

test build-2.3 {slot length and search count past the cycle budget} -body {
    model::build [file join $scratch long] 4 4
} -returnCodes error -match glob -result {iverilog failed*cycle 256*}

test build-1.2 {three-cycle slots and four searches end within 256 cycles} -setup {
    set dir [file join $scratch short]
    model::build $dir 3 4
} -body {
    set figures [model::run $dir $good search]
    list [expr {[dict get $figures cycles] <= 256}] [expr {[dict get $figures cycles] > 230}]
} -result {1 1}

foreach path [glob -nocomplain -directory $scratch *] {
    file delete -force $path
}
cleanupTests
file delete -force $scratch
