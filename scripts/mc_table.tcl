#!/usr/bin/env tclsh
# Per-sample codes of a make mc run, as a Markdown table

source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval mc {}

proc mc::samples {folder} {
    set numbers {}
    foreach path [glob -nocomplain -directory $folder -types d tt_sample_*] {
        if {![regexp {tt_sample_(\d+)$} $path -> number]} {
            error "$path: not a sample folder"
        }
        lappend numbers $number
    }
    if {[llength $numbers] == 0} {
        error "$folder: no sample folders"
    }
    lsort -integer $numbers
}

proc mc::calibrate {path} {
    set values [meas::read_values $path {code sweep_code range_flag}]
    dict map {name value} $values {expr {int(round($value))}}
}

# A sample whose bisection ran against a bound ends with the script's own error line, which
# is kept as the sample's result.
proc mc::spread {path} {
    set text [meas::read_file $path]
    if {[regexp -line {^spread: (.*)$} $text -> reason]} {
        return [dict create failed $reason]
    }
    set values [meas::read_values $path {quiet_code trim_code thr_raw_e}]
    dict create quiet_code [expr {int(round([dict get $values quiet_code]))}] \
        trim_code [expr {int(round([dict get $values trim_code]))}] \
        thr_raw_e [dict get $values thr_raw_e]
}

proc mc::table {root} {
    set calibrate [file join $root spec calibrate]
    set spread [file join $root spec spread]
    set numbers [samples $calibrate]
    if {[samples $spread] ne $numbers} {
        error "$root: the calibrate and spread runs hold different samples"
    }

    set lines [list \
        "| Sample | Search code | Sweep code | Spread bench, noiseless | Spread bench, noisy | Untrimmed (e) | Codes agree |" \
        "|---|---|---|---|---|---|---|"]
    set agree 0
    set raw {}
    foreach number $numbers {
        set folder tt_sample_$number
        set cal [calibrate [file join $calibrate $folder run.log]]
        set spr [spread [file join $spread $folder command.log]]
        set search [dict get $cal code]
        set sweep [dict get $cal sweep_code]
        if {[dict exists $spr failed]} {
            set same [expr {$search == $sweep ? "search and sweep only" : "no"}]
            lappend lines "| $number | $search | $sweep | no figure ([dict get $spr failed]) | | | $same |"
            continue
        }
        set quiet [dict get $spr quiet_code]
        set same [expr {$search == $sweep && $sweep == $quiet}]
        incr agree $same
        lappend raw [dict get $spr thr_raw_e]
        lappend lines [format "| %d | %d | %d | %d | %d | %.0f | %s |" $number $search $sweep \
            $quiet [dict get $spr trim_code] [dict get $spr thr_raw_e] [expr {$same ? "yes" : "no"}]]
    }
    lappend lines "" "The three codes agree in $agree of [llength $numbers] samples."
    if {[llength $raw] > 1} {
        lappend lines [format "Untrimmed threshold over the %d samples with a figure: mean %.0f e, %.0f e rms." \
            [llength $raw] [meas::mean $raw] [meas::sigma $raw]]
    }
    join $lines \n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: mc_table.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {puts [mc::table [lindex $::argv 0]]} message]} {
        puts stderr "mc_table: $message"
        exit 1
    }
}
