# Runs every .test file here in its own tclsh and sums the results

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $path 2>@1} output
    puts $output

    # A file that stops before its summary, or skips a test, counts as a failure.
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
    } else {
        puts "[file tail $path]: no summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
