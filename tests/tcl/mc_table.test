# Tests of the make mc table
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts mc_table.tcl]

set work [file join [temporaryDirectory] mc_table_[pid]]

# A run folder as signoff sim leaves it: calibrate's ngspice prints and spread's own lines.
proc run_folder {name samples} {
    global work
    set root [file join $work $name]
    file delete -force $root
    foreach {number search sweep quiet noisy raw} $samples {
        set cal [file join $root spec calibrate tt_sample_$number]
        set spr [file join $root spec spread tt_sample_$number]
        file mkdir $cal $spr
        set out [open [file join $cal run.log] w]
        puts $out "cal_cycles = 2.290000e+02\ncode = $search\nrange_flag = 0.000000e+00\nsweep_code = $sweep"
        close $out
        set out [open [file join $spr command.log] w]
        if {$quiet eq "fail"} {
            puts $out "spread: steady_c3: fired at every trial between 500 and 2300 e"
        } else {
            puts $out "thr_raw_e = $raw\ntrim_code = $noisy\nsearch codes: $noisy $noisy $noisy\nquiet_code = $quiet"
        }
        close $out
    }
    return $root
}

test table-1.1 {agreeing, disagreeing and failed samples} -body {
    set root [run_folder three {1 4.000000e+00 4.000000e+00 4 4 1493.2 2 3.0 5.0 5 5 1601.7 3 2 2 fail - -}]
    set lines [split [mc::table $root] \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines end-1] [lindex $lines end]
} -result [list {| 1 | 4 | 4 | 4 | 4 | 1493 | yes |} {| 2 | 3 | 5 | 5 | 5 | 1602 | no |} \
    {| 3 | 2 | 2 | no figure (steady_c3: fired at every trial between 500 and 2300 e) | | | search and sweep only |} \
    {The three codes agree in 1 of 3 samples.} \
    {Untrimmed threshold over the 2 samples with a figure: mean 1547 e, 77 e rms.}]

test table-1.2 {samples in numeric order whatever the folder order} -body {
    set root [run_folder order {10 1 1 1 1 1700 2 6 6 6 7 1300}]
    set lines [split [mc::table $root] \n]
    list [lindex [split [lindex $lines 2] |] 1] [lindex [split [lindex $lines 3] |] 1]
} -result {{ 2 } { 10 }}

test table-1.3 {noiseless code alone differs} -body {
    set root [run_folder quiet {1 3 3 4 3 1550}]
    lindex [split [mc::table $root] \n] 2
} -result {| 1 | 3 | 3 | 4 | 3 | 1550 | no |}

test table-2.1 {missing calibrate log} -body {
    set root [run_folder missing {1 3 3 3 3 1500}]
    file delete [file join $root spec calibrate tt_sample_1 run.log]
    mc::table $root
} -returnCodes error -match glob -result {*run.log*}

test table-2.2 {garbled code} -body {
    set root [run_folder garbled {1 abc 3 3 3 1500}]
    mc::table $root
} -returnCodes error -match glob -result {*'code' is 'abc', not a number}

test table-2.3 {spread log without its codes} -body {
    set root [run_folder short {1 3 3 3 3 1500}]
    set out [open [file join $root spec spread tt_sample_1 command.log] w]
    puts $out "thr_raw_e = 1500"
    close $out
    mc::table $root
} -returnCodes error -match glob -result {*no value for 'quiet_code'}

test table-2.4 {a sample with no spread run} -body {
    set root [run_folder uneven {1 3 3 3 3 1500 2 3 3 3 3 1500}]
    file delete -force [file join $root spec spread tt_sample_2]
    mc::table $root
} -returnCodes error -match glob -result {*hold different samples}

test table-2.5 {no run at all} -body {
    file mkdir [file join $work empty spec calibrate]
    mc::table [file join $work empty]
} -returnCodes error -match glob -result {*no sample folders}

file delete -force $work
cleanupTests
