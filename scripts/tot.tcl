#!/usr/bin/env tclsh
# Time over threshold of the pixel model, checked against the transistor pixel at a few charges

set here [file dirname [file normalize [info script]]]
source [file join $here spread.tcl]
source [file join $here model.tcl]

namespace eval tot {
    variable code 3
    variable clock 100e-9

    # the model's sweep, and the points checked on transistors
    variable sweep_low 2000
    variable sweep_high 40000
    variable sweep_step 1000
    variable checks {5000 20000 40000}

    # detector hits of the check run: the first 0.3 us in, then one every 2.5 us
    variable first_hit 0.3e-6
    variable spacing 2.5e-6
    variable tail 2.2e-6

    # a hit must rise within this time of its detector pulse
    variable rise_limit 200e-9

    # placeholder thresholds for the model's train gain
    variable probe_e 1500.0
}

proc tot::sweep {} {
    variable sweep_low
    variable sweep_high
    variable sweep_step
    set charges {}
    for {set charge $sweep_low} {$charge <= $sweep_high} {incr charge $sweep_step} {
        lappend charges $charge
    }
    return $charges
}

proc tot::hit_times {count} {
    variable first_hit
    variable spacing
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$first_hit + $index * $spacing}]
    }
    return $times
}

proc tot::check_deck {includes vdd} {
    variable checks
    variable tail
    set times [hit_times [llength $checks]]
    set hits {}
    foreach time $times charge $checks {
        lappend hits $time $charge
    }
    set stop [expr {[lindex $times end] + $tail}]
    set lines [list [model::netlist "pixel time over threshold at detector hits" $includes $vdd 0 $hits {0 0}]]
    lappend lines "" ".control" "set num_threads=1" \
        "save v(xpix.sfo) v(xpix.din) v(xpix.dref) v(hit)" \
        "tran 1n [format %.6g $stop] 0 2n" \
        "wrdata check v(xpix.sfo) v(xpix.din) v(xpix.dref) v(hit)" \
        ".endc" ".end" ""
    join $lines \n
}

# Width of the first hit pulse after each detector hit. hit must be low when the pulse
# arrives, rise within the rise limit, and fall before the next one; later pulses in the same
# interval are counted apart. Returns {widths extra_pulses}.
proc tot::pixel_widths {times hit vdd starts} {
    variable rise_limit
    set half [expr {$vdd / 2.0}]
    set rises [meas::crossings $times $hit $half rise]
    set falls [meas::crossings $times $hit $half fall]
    set ends [concat [lrange $starts 1 end] [lindex $times end]]
    set widths {}
    set extra 0
    foreach start $starts end $ends {
        set before [lindex [meas::window $times $hit [expr {$start - 20e-9}] $start] end]
        if {$before >= $half} {
            error [format "hit is high at the detector hit at %.0f ns" [expr {$start * 1e9}]]
        }
        set inside [lmap t $rises {if {$t >= $start && $t < $end} {set t} else continue}]
        if {[llength $inside] == 0 || [lindex $inside 0] > $start + $rise_limit} {
            error [format "hit does not rise within %.0f ns of the detector hit at %.0f ns" \
                [expr {$rise_limit * 1e9}] [expr {$start * 1e9}]]
        }
        set rise [lindex $inside 0]
        set fall {}
        foreach t $falls {
            if {$t > $rise} {
                set fall $t
                break
            }
        }
        if {$fall eq {} || $fall >= $end} {
            error [format "hit does not fall before %.0f ns after the detector hit at %.0f ns" \
                [expr {$end * 1e9}] [expr {$start * 1e9}]]
        }
        lappend widths [expr {$fall - $rise}]
        incr extra [expr {[llength $inside] - 1}]
    }
    list $widths $extra
}

# ToT resolution: log2 of the count of distinct 10 MHz clock counts (floor of ToT over the
# period) over the sweep.
proc tot::bits {widths period} {
    meas::numbers "ToT" $widths
    set counts {}
    foreach width $widths {
        if {$width < 0} {
            error "ToT $width is negative"
        }
        set count [expr {int(floor($width / $period + 1e-9))}]
        if {$count ni $counts} {
            lappend counts $count
        }
    }
    expr {log([llength $counts]) / log(2.0)}
}

proc tot::worst_error {model pixel} {
    if {[llength $model] != [llength $pixel] || [llength $model] == 0} {
        error "[llength $model] model points against [llength $pixel] transistor points"
    }
    meas::worst_max [lmap a $model b $pixel {expr {abs($a - $b)}}]
}

# Per-code thresholds for the model. Eight bisections by transient would cost several
# minutes, so each code's threshold is its tap offset at the operating point over the model's
# train gain, which the model gives as its trip level over its threshold at code 3.
proc tot::thresholds {offsets trip_v threshold_e} {
    if {[llength $offsets] != 8} {
        error "[llength $offsets] tap offsets, not 8"
    }
    meas::numbers "tap offsets" $offsets
    meas::numbers "train gain" [list $trip_v $threshold_e]
    if {$trip_v <= 0 || $threshold_e <= 0} {
        error "model trip $trip_v V at $threshold_e e gives no train gain"
    }
    set result {}
    foreach offset $offsets {
        if {$offset <= 0} {
            error [format "tap offset %.3f mV is not above din" [expr {$offset * 1e3}]]
        }
        lappend result [expr {$offset * $threshold_e / $trip_v}]
    }
    return $result
}

# Sweep document

# One corner's run folder of the tot bench: its figures and its table {charge model pixel}.
proc tot::read_corner {folder} {
    set figures [model::parse_figures [meas::read_file [file join $folder command.log]] \
        {bits error_ns tau_f_ns slope_mv_per_ns tau_hp_ns thr_c3 cpu_s} "$folder/command.log"]
    set rows {}
    foreach line [split [meas::read_file [file join $folder tot.dat]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$folder/tot.dat: '$line' is not charge, model and transistor ToT"
        }
        meas::numbers "$folder/tot.dat" $fields
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$folder/tot.dat: no rows"
    }
    list $figures $rows
}

proc tot::table {dir corners revision} {
    foreach corner $corners {
        set folder [file join $dir spec tot $corner]
        if {![file isdirectory $folder]} {
            error "no run of the tot bench at $corner in $dir"
        }
        lassign [read_corner $folder] figures($corner) rows($corner)
    }
    set charges [lmap row $rows([lindex $corners 0]) {lindex $row 0}]
    foreach corner $corners {
        if {[lmap row $rows($corner) {lindex $row 0}] ne $charges} {
            error "the runs at [lindex $corners 0] and $corner swept different charges"
        }
    }

    set lines [list "# Time over threshold" "" \
        "Generated by scripts/tot.tcl -table from the tot bench's run in $dir ($revision), at code 3" \
        "with 1 nA of leakage. At each corner the model takes its parameters from that corner's pulse" \
        "run on the whole pixel (extracted core), and its per-code thresholds from the trim taps over" \
        "its own train gain. The transistor points are the widths of the hit output after detector" \
        "hits in a transient of the same pixel." "" \
        "| charge (e) | [join [lmap c $corners {set c "$c model (ns)"}] { | }] |" \
        "|---|[string repeat ---| [llength $corners]]"]
    variable checks
    for {set index 0} {$index < [llength $charges]} {incr index} {
        if {[lindex $charges $index] % 2000 != 0 && [lindex $charges $index] ni $checks} {
            continue
        }
        set cells [lmap corner $corners {format %.1f [lindex $rows($corner) $index 1]}]
        lappend lines "| [lindex $charges $index] | [join $cells { | }] |"
    }

    lappend lines "" "## Against the transistors" "" \
        "| charge (e) | corner | model (ns) | transistors (ns) | model minus transistors (ns) |" \
        "|---|---|---|---|---|"
    foreach corner $corners {
        foreach row $rows($corner) {
            lassign $row charge model pixel
            if {$pixel >= 0} {
                lappend lines [format "| %d | %s | %.1f | %.1f | %+.1f |" $charge $corner $model $pixel \
                    [expr {$model - $pixel}]]
            }
        }
    }

    lappend lines "" "## Figures" "" \
        "| figure | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"
    foreach {name label} {
        bits "ToT resolution, 2000 to 40000 e (bits)"
        error_ns "largest model minus transistors (ns)"
        thr_c3 "model threshold at code 3, train (e)"
        tau_f_ns "tau_f (ns)"
        slope_mv_per_ns "return slope (mV/ns)"
        tau_hp_ns "tau_hp (ns)"
        cpu_s "ngspice CPU time of the bench (s)"
    } {
        lappend lines "| $label | [join [lmap c $corners {dict get $figures($c) $name}] { | }] |"
    }
    lappend lines "" {![time over threshold](tot.png)}
    join $lines \n
}

proc tot::report {name value {digits 2}} {
    puts [format "%s = %.${digits}f" $name $value]
}

proc tot::main {} {
    variable code
    variable checks
    variable clock
    variable probe_e
    set setup [spread::setup]
    set dir [dict get $setup dir]
    set vdd [dict get $setup vdd]
    set includes [lmap key [list header netlist {*}[dict get $setup levels]] {dict get $setup $key}]

    # transistors: the pulse run for the model's parameters, and the check hits
    set pulse_data [file join $dir pulse]
    set log [spread::run $setup pulse [model::pulse_deck $includes $vdd] [list $pulse_data]]
    set params [model::pulse_params $log $pulse_data]
    set offsets [model::offsets $log]

    set check_data [file join $dir check]
    spread::run $setup check [check_deck $includes $vdd] [list $check_data]
    set columns [meas::read_wrdata $check_data]
    if {[llength $columns] != 8} {
        error "$check_data: [llength $columns] columns, not 8"
    }
    lassign [pixel_widths [lindex $columns 0] [lindex $columns 7] $vdd \
        [hit_times [llength $checks]]] pixel_widths extra

    # the model: its train gain from placeholder thresholds, then the thresholds themselves
    set build [file join $dir model]
    model::build $build
    dict set params leak_na 1.0
    dict set params noise_e 0.0
    dict set params seed 1
    dict set params charge_e $probe_e
    for {set other 0} {$other < 8} {incr other} {
        dict set params thr_train_e$other $probe_e
    }
    set probe [model::run $build [model::write_params [file join $build probe.txt] $params] train code $code]
    set thresholds [thresholds $offsets [expr {[dict get $probe trip_mv] * 1e-3}] [dict get $probe thr_e]]
    foreach threshold $thresholds other {0 1 2 3 4 5 6 7} {
        dict set params thr_train_e$other $threshold
    }
    set params_path [model::write_params [file join $dir params.txt] $params]

    set charges [lsort -integer -unique [concat [sweep] $checks]]
    set figures [model::run $build $params_path tot code $code charges [join $charges ,]]
    set widths {}
    for {set index 0} {$index < [llength $charges]} {incr index} {
        lappend widths [expr {[dict get $figures tot_ns_$index] * 1e-9}]
    }
    set model_widths [lmap charge $checks {lindex $widths [lsearch -exact $charges $charge]}]

    # table for the sweep document: charge, model ToT, transistor ToT where checked
    set channel [open [file join $dir tot.dat] w]
    puts $channel "# charge_e model_ns pixel_ns (-1 where not simulated on transistors)"
    foreach charge $charges width $widths {
        set index [lsearch -exact $checks $charge]
        set pixel [expr {$index < 0 ? -1 : [lindex $pixel_widths $index] * 1e9}]
        puts $channel [format "%d %.3f %.3f" $charge [expr {$width * 1e9}] $pixel]
    }
    close $channel

    puts "# model parameters from the pulse run (code 3, 1 nA)"
    report gain_sfo_uv_per_e [expr {[dict get $params gain_sfo_v_per_e] * 1e6}] 4
    report tau_f_ns [expr {[dict get $params tau_f_s] * 1e9}] 1
    report slope_mv_per_ns [expr {[dict get $params slope_v_per_s] * 1e-6}] 4
    report couple [dict get $params couple] 4
    report tau_hp_ns [expr {[dict get $params tau_hp_s] * 1e9}] 1
    report follow [dict get $params follow] 4
    report leak_uv_per_na [expr {[dict get $params leak_v_per_na] * 1e6}] 3
    puts "# thresholds: each tap offset at the operating point over the model's train gain"
    report train_gain_uv_per_e [expr {[dict get $probe trip_mv] * 1e3 / [dict get $probe thr_e]}] 4
    foreach threshold $thresholds other {0 1 2 3 4 5 6 7} {
        report thr_c$other $threshold 1
    }
    set view [expr {"core" in [dict get $setup levels] ? "schematic" : "extracted"}]
    puts "# time over threshold at code $code: model, and transistors with the $view core"
    foreach charge $checks model_width $model_widths pixel_width $pixel_widths {
        report tot_model_ns_$charge [expr {$model_width * 1e9}] 1
        report tot_pixel_ns_$charge [expr {$pixel_width * 1e9}] 1
    }
    report extra_pulses $extra 0
    report error_ns [expr {[worst_error $model_widths $pixel_widths] * 1e9}] 1
    report tot_min_ns [expr {[meas::worst_min $widths] * 1e9}] 1
    report tot_max_ns [expr {[meas::worst_max $widths] * 1e9}] 1
    report bits [bits $widths $clock]
    report cpu_s $spread::cpu_s 1
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "-table"} {
        if {[llength $::argv] != 3} {
            puts stderr "usage: tclsh scripts/tot.tcl -table RUN_FOLDER REVISION"
            exit 1
        }
        if {[catch {puts [tot::table [lindex $::argv 1] {tt ss_cold ff_hot} [lindex $::argv 2]]} message]} {
            puts stderr "tot: $message"
            exit 1
        }
        exit 0
    }
    if {[llength $::argv] != 0} {
        puts stderr "tot: unknown arguments '$::argv' (none, or -table RUN_FOLDER REVISION)"
        exit 1
    }
    if {[catch {tot::main} message]} {
        puts stderr "tot: $message"
        exit 1
    }
}
