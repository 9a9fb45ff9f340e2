# Tests of the datasheet generator
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts datasheet.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set work [file join [temporaryDirectory] datasheet_[pid]]
cd $root

# A copy of the test run folder, which a test may then spoil
proc run_copy {name} {
    global cases work
    set copy [file join $work $name]
    file delete -force $copy
    file mkdir $work
    file copy [file join $cases datasheet_run] $copy
    return $copy
}

proc generate {name run {changes {}}} {
    global cases work
    set out [file join $work $name.out]
    file delete -force $out
    file mkdir $out
    set options [dict create run $run config [file join $cases datasheet_channel.toml] \
        template [file join $cases datasheet_template.md.in] output [file join $out datasheet.md] \
        pending [file join $cases datasheet_pending] tot [file join $cases datasheet_tot.md] \
        work [file join $out work] label "the test run"]
    datasheet::generate [dict merge $options $changes]
    meas::read_file [file join $out datasheet.md]
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc corners {} {
    list tt ss_cold ff_hot
}

# Configuration

test config-1.1 {corners from the included file, rows of both files with their role} -body {
    set config [datasheet::read_config [file join $cases datasheet_channel.toml]]
    list [dict get $config name] [dict get $config corners] \
        [dict get $config specs enc role] [dict get $config specs enc_target role] \
        [dict get $config specs enc_target about] [dict get $config specs power reason]
} -result {datasheet_channel {tt ss_cold ff_hot} specification own {noise charge low enough | for three searches} {typical only, "as stated"}}

test config-1.2 {string with a hash, array, comment after a number} -body {
    list [datasheet::toml_value {"a # b"  # note} x] [datasheet::toml_value {["tt", "ss_cold"]} x] \
        [datasheet::toml_value {1.08   # low} x]
} -result {{a # b} {tt ss_cold} 1.08}

test config-1.3 {unreadable line} -body {
    set path [file join $work bad.toml]
    file mkdir $work
    write $path "\[\[spec\]\]\nname = \"enc\"\nmax 200\n"
    datasheet::read_config $path
} -returnCodes error -match glob -result {*bad.toml line 3: cannot read 'max 200'}

test config-1.4 {unreadable value} -body {
    datasheet::toml_value {"open} here
} -returnCodes error -result {here: cannot read the value '"open'}

# values.csv and table.md

test values-2.1 {quoted where with a comma} -body {
    datasheet::csv_fields {spread_trimmed,"tt, sigma of 3 samples",15.5,e rms,schematic} x
} -result {spread_trimmed {tt, sigma of 3 samples} 15.5 {e rms} schematic}

test values-2.2 {doubled quote inside quotes, empty unit} -body {
    datasheet::csv_fields {a,"say ""x""",1,,schematic} x
} -result {a {say "x"} 1 {} schematic}

test values-2.3 {rows of the test run in file order} -body {
    set values [datasheet::read_values [file join $cases datasheet_run spec values.csv]]
    list [dict keys $values] [dict get $values spread_trimmed]
} -result {{enc enc_target power stability spread_trimmed spread_untrimmed in_range} {{{tt, sigma of 3 samples} 15.5 {e rms} schematic}}}

test values-2.4 {a line with four fields} -body {
    set path [file join $work four.csv]
    write $path "row,where,value,unit,netlist\nenc,tt,145.2,e rms\n"
    datasheet::read_values $path
} -returnCodes error -match glob -result {*four.csv line 2: 4 fields, not 5}

test values-2.5 {a value that is not a number} -body {
    set path [file join $work nan.csv]
    write $path "row,where,value,unit,netlist\nenc,tt,nan,e rms,schematic\n"
    datasheet::read_values $path
} -returnCodes error -match glob -result {*nan.csv line 2: cannot read*}

test values-2.6 {another header} -body {
    set path [file join $work header.csv]
    write $path "row,corner,value\nenc,tt,145.2\n"
    datasheet::read_values $path
} -returnCodes error -match glob -result {*first line is not 'row,where,value,unit,netlist'}

test values-2.7 {unclosed quote} -body {
    set path [file join $work quote.csv]
    write $path "row,where,value,unit,netlist\nenc,\"tt,145.2,e rms,schematic\n"
    datasheet::read_values $path
} -returnCodes error -match glob -result {*quote.csv line 2: unclosed quote}

test table-2.8 {label with an escaped bar} -body {
    set table [datasheet::read_table [file join $cases datasheet_run spec table.md]]
    dict get $table {noise charge low enough | for three searches}
} -result {limit {at most 100} status {missed on the schematic}}

test table-2.9 {a table line with a cell missing} -body {
    set path [file join $work table.md]
    write $path "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| enc | at most 200 | 145 | e rms | tt | 145 | met |\n"
    datasheet::read_table $path
} -returnCodes error -match glob -result {*table.md line 3: cannot read*}

# Least, typical and greatest

test summary-3.1 {typical is tt's, extremes over the corners} -body {
    set summary [datasheet::summary enc {{ff_hot 161.75} {tt 145.24} {ss_cold 140.09}} [corners] tt]
    dict with summary {list $min $typ $max $where}
} -result {140.09 145.24 161.75 {tt, ss_cold, ff_hot}}

test summary-3.2 {typical at the top, other order} -body {
    set summary [datasheet::summary x {{tt 9.5} {ss_cold -2} {ff_hot 3}} [corners] tt]
    dict with summary {list $min $typ $max}
} -result {-2 9.5 9.5}

test summary-3.3 {two unequal corners, both orders} -body {
    set a [datasheet::summary x {{tt 5} {ff_hot 3}} [corners] tt]
    set b [datasheet::summary x {{ff_hot 3} {tt 5}} [corners] tt]
    list [dict get $a min] [dict get $a max] [dict get $b min] [dict get $b max]
} -result {3 5 3 5}

test summary-3.4 {one corner gives no extremes} -body {
    set summary [datasheet::summary power {{tt 16.3}} [corners] tt]
    dict with summary {list $min $typ $max $where}
} -result {{} 16.3 {} tt}

test summary-3.5 {a statistic is one typical value} -body {
    set summary [datasheet::summary s {{{tt, sigma of 40 samples} 66.7}} [corners] tt]
    dict with summary {list $min $typ $max $where}
} -result {{} 66.7 {} {tt, sigma of 40 samples}}

test summary-3.6 {per-sample values give the extremes} -body {
    set summary [datasheet::summary r {{{tt sample 2} 1} {{tt sample 1} 0} {{tt sample 3} 0}} [corners] tt]
    dict with summary {list $min $typ $max $where}
} -result {0 {} 1 {3 samples at tt}}

test summary-3.7 {corner and sample values mixed} -body {
    datasheet::summary r {{tt 1} {{tt sample 1} 0}} [corners] tt
} -returnCodes error -result {row r: values of more than one kind (corner, sample)}

test summary-3.8 {an unknown where} -body {
    datasheet::summary r {{tt_hot 1}} [corners] tt
} -returnCodes error -result {row r: cannot read where 'tt_hot'}

test number-3.9 {figures as printed} -body {
    lmap value {1469.2 145.23802903 0.01996 -0.033442157 3 ""} {datasheet::number $value}
} -result {1469 145.2 0.01996 -0.03344 3 {}}

# Views

test view-4.1 {extracted core and schematic runs} -body {
    set run [file join $cases datasheet_run]
    list [datasheet::view $run noise tt] [datasheet::view $run loop ff_hot]
} -result {{extracted core, other blocks schematic} schematic}

test view-4.2 {a run folder without its cells} -body {
    set run [run_copy nocells]
    file delete [file join $run spec noise ss_cold cells.spice]
    datasheet::view $run noise ss_cold
} -returnCodes error -match glob -result {cannot read '*cells.spice'}

# Whole datasheet

test generate-5.1 {known rows, figures and first line} -body {
    set text [generate known [file join $cases datasheet_run]]
    set lines [split $text \n]
    list [string match "Generated by scripts/datasheet.tcl *datasheet_run; do not edit." [lindex $lines 0]] \
        [lsearch -inline -glob $lines {| Noise charge |*}] \
        [lsearch -inline -glob $lines {| Power |*}] \
        [lsearch -inline -glob $lines {| Out of range |*}] \
        [lsearch -inline -glob $lines {| Spread before trim |*}] \
        [lsearch -inline -glob $lines {- enc_target:*}] \
        [lsearch -inline -glob $lines {| Train, model (e) |*}] \
        [lsearch -inline -glob $lines {*Generated by scripts/tot.tcl*}] \
        [lindex [split [string trim [meas::read_file [file join $work known.out work ds_tot.dat]]] \n] end]
} -result [list 1 \
    {| Noise charge | enc | 140.1 | 145.2 | 161.8 | e rms | tt, ss_cold, ff_hot | at most 200 | met | noise | extracted core, other blocks schematic |} \
    {| Power | power |  | 16.3 |  | uW | tt | at most 20 | met | calibrate | extracted core, other blocks schematic |} \
    {| Out of range | in_range | 0 |  | 1 |  | 3 samples at tt | at most 0 (own) | unmet | spread | extracted core, other blocks schematic |} \
    {| Spread before trim | spread_untrimmed |  | 78.86 |  | e rms | tt, sigma of 3 samples | no limit | printed (stretch) | spread | extracted core, other blocks schematic |} \
    {- enc_target: own row: 145, 140 and 162 e against 100 e} \
    {| Train, model (e) | thr_model_e | 1482 | 1461 | 1475 | model |} \
    {*Time over threshold against charge on the model, from the time-over-threshold sweep document (Generated by scripts/tot.tcl -table from the tot bench's run in the test run (abc1234), at code 3).*} \
    {40000 2050.0 1880.0}]

test generate-5.2 {plot data from the run: code 7 at each corner, samples in order} -body {
    generate data [file join $cases datasheet_run]
    set out [file join $work data.out]
    list [lindex [split [string trim [meas::read_file [file join $out work ds_thresholds.dat]]] \n] end] \
        [lrange [split [string trim [meas::read_file [file join $out work ds_spread.dat]]] \n] 1 end] \
        [lmap name {enc thresholds spread tot} {expr {[file size [file join $out ds_$name.png]] > 1000}}]
} -result {{7 1205.00 1165.00 1265.00} {{1 1420.00 1480.00} {2 1610.50 1505.25} {3 1530.00 1470.00}} {1 1 1 1}}

test generate-5.3 {an unmet row without a reason on the open list} -body {
    lsearch -inline -glob [split [generate reason [file join $cases datasheet_run]] \n] {- in_range:*}
} -result {- in_range: no reason on the open list.}

test generate-5.4 {a figure missing from a corner's log, and nothing written} -body {
    set run [run_copy missing]
    set log [file join $run spec spread ff_hot command.log]
    write $log [string map {"thr_c5 = 1435.00\n" ""} [meas::read_file $log]]
    set code [catch {generate missing $run} message]
    list $code $message [file exists [file join $work missing.out datasheet.md]] \
        [file exists [file join $work missing.out ds_enc.png]]
} -match glob -result {1 {*ff_hot*command.log: no value for 'thr_c5'} 0 0}

test generate-5.5 {a garbled figure} -body {
    set run [run_copy garbled]
    write [file join $run spec noise ss_cold run.log] "enc_e = 1.40e+02 at= 3\n"
    generate garbled $run
} -returnCodes error -match glob -result {*'enc_e' is '1.40e+02 at= 3', not a number}

test generate-5.6 {a bench that did not run} -body {
    set run [run_copy nomodel]
    file delete -force [file join $run spec model]
    generate nomodel $run
} -returnCodes error -match glob -result {no run of the model bench at tt in *nomodel}

test generate-5.7 {a sample without its figures} -body {
    set run [run_copy sample]
    write [file join $run spec spread tt_sample_2 command.log] "spread: steady_c3: fired at every trial\n"
    generate sample $run
} -returnCodes error -match glob -result {sample tt_sample_2 of the spread bench: *no value for 'thr_raw_e'}

test generate-5.8 {a row with no value in the run} -body {
    set run [run_copy unmeasured]
    set path [file join $run spec values.csv]
    write $path [join [lsearch -all -inline -not -glob [split [meas::read_file $path] \n] power,*] \n]
    generate unmeasured $run
} -returnCodes error -match glob -result {row power has no value in *values.csv (not measured)}

test generate-5.9 {no time-over-threshold document} -body {
    generate notot [file join $cases datasheet_run] [dict create tot [file join $work none.md]]
} -returnCodes error -match glob -result {*none.md does not exist; make tot-sweep writes it*}

test generate-5.10 {a garbled time-over-threshold table} -body {
    set path [file join $work tot.md]
    write $path [string map {"| 10000 | 520.0 |" "| 10000 | abc |"} [meas::read_file [file join $cases datasheet_tot.md]]]
    generate badtot [file join $cases datasheet_run] [dict create tot $path]
} -returnCodes error -match glob -result {*tot.md line 9: 'abc' is not a number}

test generate-5.11 {unknown directive and unclosed block} -body {
    set bad [file join $work bad.md.in]
    write $bad "# x\n@table enc\n"
    set unclosed [file join $work unclosed.md.in]
    write $unclosed "# x\n@characteristics\nenc | Noise charge\n"
    list [catch {generate bad [file join $cases datasheet_run] [dict create template $bad]} one] $one \
        [catch {generate unclosed [file join $cases datasheet_run] [dict create template $unclosed]} two] $two
} -match glob -result {1 {*bad.md.in line 2: unknown directive '@table enc'} 1 {*unclosed.md.in: characteristics block without @end}}

test generate-5.12 {a template row that the configuration lacks} -body {
    set bad [file join $work norow.md.in]
    write $bad "@characteristics\nenc_nope | Noise charge\n@end\n"
    generate norow [file join $cases datasheet_run] [dict create template $bad]
} -returnCodes error -match glob -result {*norow.md.in line 2: row 'enc_nope' is not in the configuration}

test template_line-1.1 {views that no netlist shows pass as written} -body {
    list [datasheet::template_line "flow_violations | Violations | routed layout" here] \
        [datasheet::template_line "logic_reset | Unknown outputs | RTL" here] \
        [datasheet::row_view /nowhere logic {tt} RTL]
} -result {{flow_violations Violations {routed layout}} {logic_reset {Unknown outputs} RTL} RTL}

test template_line-2.1 {an unknown view} -body {
    datasheet::template_line "enc | Noise charge | layout" here
} -returnCodes error -result {here: 'layout' is not model, model against transistors, RTL or routed layout}

file delete -force $work
cleanupTests
