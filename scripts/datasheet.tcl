#!/usr/bin/env tclsh
# The datasheet, from its template and the figures of a sign-off run folder

source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval datasheet {
    variable scripts [file dirname [file normalize [info script]]]
    variable table_header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    variable values_header {row,where,value,unit,netlist}
}

# Configuration

# Reads the few TOML forms the configurations use: tables, arrays of tables, and one-line
# strings, numbers, booleans, arrays and inline tables.
proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> body]} {
        return [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $body]
    }
    regsub {\s+#.*$} $text {} text
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set items {}
        foreach item [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^,\s]+} $body] {
            lappend items [toml_value $item $where]
        }
        return $items
    }
    if {[regexp {^\{.*\}$} $text] || $text in {true false} || [meas::is_number $text]} {
        return $text
    }
    error "$where: cannot read the value '$text'"
}

proc datasheet::read_config {path {role own}} {
    set config [dict create name [file rootname [file tail $path]] corners {} specs {}]
    set block ""
    set entry {}
    set number 0
    foreach line [split [meas::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_.]+)\s*\]\]$} $line -> kind] || [regexp {^\[\s*([A-Za-z_.]+)\s*\]$} $line -> kind]} {
            set config [close_block $config $block $entry $role]
            set block $kind
            set entry [dict create]
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key text]} {
            error "$path line $number: cannot read '$line'"
        }
        set value [toml_value $text "$path line $number"]
        if {$block ne ""} {
            dict set entry $key $value
        } elseif {$key eq "include"} {
            set included [read_config $value specification]
            dict lappend config corners {*}[dict get $included corners]
            dict set config specs [dict merge [dict get $included specs] [dict get $config specs]]
        } elseif {$key eq "name"} {
            dict set config name $value
        }
    }
    close_block $config $block $entry $role
}

proc datasheet::close_block {config block entry role} {
    switch -- $block {
        corner {
            dict lappend config corners [dict get $entry name]
        }
        spec {
            dict set entry role $role
            dict set config specs [dict get $entry name] $entry
        }
    }
    return $config
}

# Run folder

proc datasheet::csv_fields {line where} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field \"
                incr i
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "$where: unclosed quote"
    }
    lappend fields $field
}

# Returns row -> list of {where value unit netlist}, in the file's order.
proc datasheet::read_values {path} {
    variable values_header
    set lines [split [string trimright [meas::read_file $path] \n] \n]
    if {[lindex $lines 0] ne $values_header} {
        error "$path: first line is not '$values_header'"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields $line "$path line $number"]
        if {[llength $fields] != 5} {
            error "$path line $number: [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || ![meas::is_number $value]} {
            error "$path line $number: cannot read '$line'"
        }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    if {[dict size $values] == 0} {
        error "$path: no rows"
    }
    return $values
}

# Returns the row's label (its about, or its name) -> dict of limit and status.
proc datasheet::read_table {path} {
    variable table_header
    set lines [split [string trimright [meas::read_file $path] \n] \n]
    if {[lindex $lines 0] ne $table_header || ![regexp {^\|(---\|)+$} [lindex $lines 1]]} {
        error "$path: not a table with the header '$table_header'"
    }
    set table [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [lmap cell [lrange [split [string map {\\| \x01} $line] |] 1 end-1] {
            string trim [string map {\x01 |} $cell]
        }]
        if {[string index $line 0] ne "|" || [string index $line end] ne "|" || [llength $cells] != 8} {
            error "$path line $number: cannot read '$line'"
        }
        dict set table [lindex $cells 0] [dict create limit [lindex $cells 1] status [lindex $cells 7]]
    }
    return $table
}

proc datasheet::read_pending {path} {
    set pending [dict create]
    foreach line [split [meas::read_file $path] \n] {
        if {[regexp {^(\S+)\s+(.+)$} [string trim $line] -> key reason] && [string index $key 0] ne "#"} {
            dict set pending $key $reason
        }
    }
    return $pending
}

proc datasheet::run_folder {run bench folder} {
    set path [file join $run spec $bench $folder]
    if {![file isdirectory $path]} {
        error "no run of the $bench bench at $folder in $run"
    }
    return $path
}

# Figures as the bench printed them: command.log for a command bench, run.log for a deck
proc datasheet::figures {run bench folder names} {
    set path [run_folder $run $bench $folder]
    foreach log {command.log run.log} {
        if {[file exists [file join $path $log]]} {
            return [meas::read_values [file join $path $log] $names]
        }
    }
    error "$path: no command.log or run.log"
}

proc datasheet::figure {run bench folder name} {
    dict get [figures $run $bench $folder [list $name]] $name
}

# A cell is extracted when its netlist in the run's cells.spice is headed "* NAME, extracted by".
proc datasheet::view {run bench folder} {
    set path [file join [run_folder $run $bench $folder] cells.spice]
    set text [meas::read_file $path]
    set cells [lmap {match name} [regexp -all -inline -line {^\.subckt\s+(\S+)} $text] {set name}]
    set extracted [lmap {match name} [regexp -all -inline -line {^\*\s+(\S+), extracted by} $text] {set name}]
    if {[llength $cells] == 0} {
        error "$path: no cells"
    }
    if {[llength $extracted] == 0} {
        return schematic
    }
    set view "extracted [join $extracted {, }]"
    if {[llength $cells] > [llength $extracted]} {
        append view ", other blocks schematic"
    }
    return $view
}

proc datasheet::sample_folders {run bench corner} {
    set folders {}
    foreach path [glob -nocomplain -types d -directory [file join $run spec $bench] ${corner}_sample_*] {
        if {![regexp "^${corner}_sample_(\\d+)\$" [file tail $path] -> number]} {
            error "$path: not a sample folder"
        }
        lappend folders [list $number [file tail $path]]
    }
    if {[llength $folders] == 0} {
        error "no mismatch samples of the $bench bench at $corner in $run"
    }
    lmap pair [lsort -integer -index 0 $folders] {lindex $pair 1}
}

# Rows

# Least, typical and greatest of one row's values. A row judged at corners gives its value at
# the typical corner and, with two corners or more, the extremes; a statistic over samples is
# one value; a row judged on every sample gives the extremes over the samples.
proc datasheet::summary {row entries corners typical} {
    set kinds {}
    set numbers {}
    set result [dict create min "" typ "" max "" where "" folders {}]
    set found [dict create]
    foreach entry $entries {
        lassign $entry where value
        lappend numbers $value
        if {$where in $corners} {
            lappend kinds corner
            dict lappend result folders $where
            dict set found $where $value
        } elseif {[regexp {^(\S+), (\S+) of (\d+) samples$} $where -> corner statistic count] && $corner in $corners} {
            lappend kinds statistic
            dict set result typ $value
            dict set result where $where
            dict set result folders *sample:$corner
        } elseif {[regexp {^(\S+) sample (\d+)$} $where -> corner sample] && $corner in $corners} {
            lappend kinds sample
            dict lappend result folders ${corner}_sample_$sample
            dict set result where "[llength $entries] samples at $corner"
        } else {
            error "row $row: cannot read where '$where'"
        }
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1 || ($kinds eq "statistic" && [llength $entries] != 1)} {
        error "row $row: values of more than one kind ([join $kinds {, }])"
    }
    switch -- $kinds {
        corner {
            if {[dict exists $found $typical]} {
                dict set result typ [dict get $found $typical]
            }
            dict set result where [join [lmap corner $corners {
                if {![dict exists $found $corner]} continue
                set corner
            }] {, }]
        }
        statistic {
            return $result
        }
    }
    if {[llength $numbers] > 1} {
        dict set result min [tcl::mathfunc::min {*}$numbers]
        dict set result max [tcl::mathfunc::max {*}$numbers]
    }
    return $result
}

proc datasheet::number {value} {
    if {$value eq ""} {
        return ""
    }
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    format %.4g $value
}

# Views of the run folders that a row's values come from
proc datasheet::row_view {run bench folders model} {
    # views that no simulated netlist shows: the model, the logic's RTL and its routed layout
    if {$model in {model RTL "routed layout"}} {
        return $model
    }
    set views {}
    foreach folder $folders {
        if {[string match *sample:* $folder]} {
            foreach sample [sample_folders $run $bench [lindex [split $folder :] 1]] {
                lappend views [view $run $bench $sample]
            }
        } else {
            lappend views [view $run $bench $folder]
        }
    }
    set view [join [lsort -unique $views] "; "]
    if {$model eq "model against transistors"} {
        set view "model against transistors ($view)"
    }
    return $view
}

proc datasheet::template_line {line where} {
    set fields [lmap field [split $line |] {string trim $field}]
    if {[llength $fields] < 2 || [llength $fields] > 3 || [lindex $fields 0] eq "" || [lindex $fields 1] eq ""} {
        error "$where: cannot read '$line'"
    }
    set model [lindex $fields 2]
    if {$model ni {"" model "model against transistors" RTL "routed layout"}} {
        error "$where: '$model' is not model, model against transistors, RTL or routed layout"
    }
    return [list [lindex $fields 0] [lindex $fields 1] $model]
}

proc datasheet::characteristics {context lines} {
    set config [dict get $context config]
    set corners [dict get $config corners]
    set run [dict get $context run]
    set values [dict get $context values]
    set table [dict get $context table]

    set out [list \
        "| Parameter | Row | Min | Typ | Max | Unit | Where | Limit | Status | Bench | View |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    set unmet {}
    foreach {line where} $lines {
        lassign [template_line $line $where] row parameter model
        if {![dict exists $config specs $row]} {
            error "$where: row '$row' is not in the configuration"
        }
        set spec [dict get $config specs $row]
        if {![dict exists $values $row]} {
            error "row $row has no value in $run/spec/values.csv (not measured)"
        }
        set label [expr {[dict exists $spec about] ? [dict get $spec about] : $row}]
        if {![dict exists $table $label]} {
            error "row $row is not in $run/spec/table.md"
        }
        set bench [lindex [split [dict get $spec figure] .] 0]
        set summary [summary $row [dict get $values $row] $corners [lindex $corners 0]]
        set view [row_view $run $bench [dict get $summary folders] $model]

        set status [dict get $table $label status]
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
        set limit [dict get $table $label limit]
        if {[dict get $spec role] eq "own"} {
            append limit " (own)"
        }
        if {[regexp {^met\M} $status]} {
            set verdict met
        } elseif {[regexp {^measured\M} $status]} {
            set verdict printed
        } else {
            set verdict unmet
            lappend unmet $row $stretch
        }
        if {$stretch} {
            append verdict " (stretch)"
        }
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        lappend out [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            $parameter $row [number [dict get $summary min]] [number [dict get $summary typ]] \
            [number [dict get $summary max]] $unit [dict get $summary where] $limit $verdict \
            $bench $view]
    }

    if {[llength $unmet] > 0} {
        lappend out "" "Rows not met, with the reasons from the open list:" ""
        set pending [dict get $context pending]
        foreach {row stretch} $unmet {
            set key [dict get $config name]:spec:$row
            if {$stretch} {
                lappend out "- $row: a stretch row, printed and gating nothing."
            } elseif {[dict exists $pending $key]} {
                lappend out "- $row: [dict get $pending $key]"
            } else {
                lappend out "- $row: no reason on the open list."
            }
        }
    }
    return $out
}

# A table of one bench's figures at every corner
proc datasheet::figure_table {context bench lines} {
    set run [dict get $context run]
    set corners [dict get $context config corners]
    set out [list "| Figure | Name | [join $corners { | }] | View |" \
        "|---|---|[string repeat ---| [llength $corners]]---|"]
    foreach {line where} $lines {
        lassign [template_line $line $where] name parameter model
        set cells {}
        set views {}
        foreach corner $corners {
            lappend cells [number [figure $run $bench $corner $name]]
            lappend views [row_view $run $bench [list $corner] $model]
        }
        lappend out "| $parameter | $name | [join $cells { | }] | [join [lsort -unique $views] {; }] |"
    }
    return $out
}

# Plots

proc datasheet::gnuplot {script data output settings} {
    variable scripts
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (make datasheet installs gnuplot-nox)"
    }
    set expression "input='$data'; output='$output'"
    foreach {key value} $settings {
        append expression "; $key=$value"
    }
    if {[catch {exec gnuplot -e $expression [file join $scripts $script] 2>@1} message]} {
        error "gnuplot $script: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot $script wrote no $output"
    }
}

proc datasheet::write_data {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc datasheet::plot_thresholds {context data output} {
    set run [dict get $context run]
    set corners [dict get $context config corners]
    set names [lmap code {0 1 2 3 4 5 6 7} {set code thr_c$code}]
    set columns {}
    set views {}
    foreach corner $corners {
        lappend columns [figures $run spread $corner $names]
        lappend views [view $run spread $corner]
    }
    set lines [list "code [join [lmap corner $corners {format {"%s"} $corner}]]"]
    foreach code {0 1 2 3 4 5 6 7} {
        lappend lines "$code [join [lmap column $columns {dict get $column thr_c$code}]]"
    }
    write_data $data $lines
    gnuplot datasheet_thresholds.gp $data $output [list columns [expr {[llength $corners] + 1}]]
    list "Threshold against trim code" \
        "Threshold in the search's slot train against trim code at [join $corners {, }]\
        (spread bench, [join [lsort -unique $views] {; }], [dict get $context label])."
}

proc datasheet::plot_enc {context data output} {
    set run [dict get $context run]
    set corners [dict get $context config corners]
    set lines {}
    set views {}
    foreach corner $corners {
        lappend lines "\"$corner\" [figure $run noise $corner enc_e]"
        lappend views [view $run noise $corner]
    }
    write_data $data $lines
    gnuplot datasheet_enc.gp $data $output {}
    list "Equivalent noise charge at each corner" \
        "Equivalent noise charge with 200 fF and 1 nA at each corner, an estimate from .noise\
        (noise bench, [join [lsort -unique $views] {; }], [dict get $context label])."
}

proc datasheet::plot_spread {context data output} {
    set run [dict get $context run]
    set typical [lindex [dict get $context config corners] 0]
    set lines [list {sample "untrimmed" "trimmed"}]
    set views {}
    foreach folder [sample_folders $run spread $typical] {
        if {[catch {figures $run spread $folder {thr_raw_e thr_trim_e}} values]} {
            error "sample $folder of the spread bench: $values"
        }
        regexp {(\d+)$} $folder -> sample
        lappend lines "$sample [dict get $values thr_raw_e] [dict get $values thr_trim_e]"
        lappend views [view $run spread $folder]
    }
    write_data $data $lines
    gnuplot datasheet_spread.gp $data $output {}
    set count [expr {[llength $lines] - 1}]
    list "Threshold before and after the trim over the mismatch samples" \
        "Threshold halfway between codes 3 and 4 (untrimmed) and at the searched code (trimmed)\
        for each of $count mismatch samples at $typical. The search is the model's, over per-code\
        thresholds from the spread bench ([join [lsort -unique $views] {; }], [dict get $context label])."
}

# The time-over-threshold sweep document: its generated line names the run, and its first
# table whose first column is the charge holds the curves.
proc datasheet::read_tot {path} {
    if {![file exists $path]} {
        error "$path does not exist; make tot-sweep writes it, and the datasheet plots time over threshold from it"
    }
    set lines [split [meas::read_file $path] \n]
    set origin ""
    foreach line [lrange $lines 0 5] {
        if {[string match Generated* $line]} {
            set origin [string trimright $line .]
            break
        }
    }
    if {$origin eq ""} {
        error "$path: no line saying how it was generated"
    }
    set header {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] ne "|"} {
            if {$rows ne {}} break
            set header {}
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {$header eq {}} {
            set header $cells
        } elseif {[regexp {^[-:|\s]+$} $line]} {
            continue
        } elseif {[string match -nocase *charge* [lindex $header 0]]} {
            if {[llength $cells] != [llength $header]} {
                error "$path line $number: [llength $cells] cells under [llength $header] headings"
            }
            foreach cell $cells {
                if {![meas::is_number $cell]} {
                    error "$path line $number: '$cell' is not a number"
                }
            }
            lappend rows $cells
        }
    }
    if {[llength $rows] < 2 || [llength $header] < 2} {
        error "$path: no table of time over threshold against charge"
    }
    dict create origin $origin header $header rows $rows
}

proc datasheet::plot_tot {context data output} {
    set tot [read_tot [dict get $context tot]]
    set header [dict get $tot header]
    set lines [list [join [lmap cell $header {format {"%s"} [string map {\" '} $cell]}]]]
    foreach row [dict get $tot rows] {
        lappend lines [join $row]
    }
    write_data $data $lines
    gnuplot datasheet_tot.gp $data $output [list columns [llength $header] \
        xtitle "'[string map {' ''} [lindex $header 0]]'"]
    list "Time over threshold against charge" \
        "Time over threshold against charge on the model, from the time-over-threshold sweep\
        document ([dict get $tot origin])."
}

# Template

proc datasheet::generate {options} {
    set run [dict get $options run]
    set config [read_config [dict get $options config]]
    set context [dict create run $run config $config \
        values [read_values [file join $run spec values.csv]] \
        table [read_table [file join $run spec table.md]] \
        pending [read_pending [dict get $options pending]] \
        tot [dict get $options tot] label [dict get $options label]]
    set output [dict get $options output]
    set images [file dirname $output]
    set work [dict get $options work]
    file mkdir $work

    set template [dict get $options template]
    set lines [split [string trimright [meas::read_file $template] \n] \n]
    set out [list "Generated by scripts/datasheet.tcl (make datasheet) from $template and the run folder\
        $run; do not edit." ""]
    set plots {}
    set block ""
    set body {}
    set number 0
    foreach line $lines {
        incr number
        set where "$template line $number"
        if {$block ne ""} {
            if {$line eq "@end"} {
                lassign $block kind argument
                if {$kind eq "characteristics"} {
                    lappend out {*}[characteristics $context $body]
                } else {
                    lappend out {*}[figure_table $context $argument $body]
                }
                set block ""
            } elseif {[string trim $line] ne ""} {
                lappend body $line $where
            }
            continue
        }
        if {$line eq "@characteristics"} {
            set block characteristics
            set body {}
        } elseif {[regexp {^@figures (\S+)$} $line -> bench]} {
            set block [list figures $bench]
            set body {}
        } elseif {[regexp {^@plot (\S+)$} $line -> name]} {
            if {[info commands plot_$name] eq "" || $name in $plots} {
                error "$where: no plot '$name', or it is there twice"
            }
            set png [file join $work ds_$name.png]
            lassign [plot_$name $context [file join $work ds_$name.dat] $png] title caption
            lappend plots $name
            lappend out "!\[$title\](ds_$name.png)" "" "*$caption*"
        } elseif {[regexp {^@[A-Za-z]+(\s|$)} $line]} {
            error "$where: unknown directive '$line'"
        } else {
            lappend out [string map [list @run@ [dict get $context label]] $line]
        }
    }
    if {$block ne ""} {
        error "$template: [lindex $block 0] block without @end"
    }

    # Nothing is written until every part has been made.
    foreach name $plots {
        file copy -force [file join $work ds_$name.png] [file join $images ds_$name.png]
    }
    set channel [open $output.new w]
    puts $channel [join $out \n]
    close $channel
    file rename -force $output.new $output
    return $plots
}

proc datasheet::options {arguments} {
    set options [dict create run build/signoff/channel config signoff/channel.toml \
        template doc/datasheet.md.in output doc/datasheet.md pending signoff/pending \
        tot doc/tot_sweep.md work build/datasheet label ""]
    foreach {flag value} $arguments {
        set key [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $options $key] || [llength $arguments] % 2} {
            error "usage: datasheet.tcl ?-run FOLDER? ?-config TOML? ?-template FILE? ?-output FILE?\
                ?-pending FILE? ?-tot FILE? ?-work FOLDER? ?-label TEXT?"
        }
        dict set options $key $value
    }
    if {[dict get $options label] eq ""} {
        dict set options label "run folder [dict get $options run]"
    }
    return $options
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::generate [datasheet::options $::argv]} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
