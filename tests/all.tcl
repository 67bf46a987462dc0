package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set skipped 0
set files [lsort [glob -nocomplain -directory tests *.test]]
if {[llength $files] == 0} {
    puts "no test files in [file join $root tests]"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    set output [read $pipe]
    set status [catch {close $pipe} message]
    puts -nonewline $output

    # a file that stops early or reports no totals counts as one failure
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total file_passed file_skipped file_failed]} {
        puts "$name: no tcltest totals, the file did not run to the end"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "$name: ran no tests"
        incr failed
        continue
    }
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
    if {$status && $file_failed == 0} {
        puts "$name: exited with an error: $message"
        incr failed
    }
}

set summary "tests: $passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
