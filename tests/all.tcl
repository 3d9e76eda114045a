# Runs every tests/*.test in its own tclsh and totals the results

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken 0

foreach test [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $test 2>@1} output]
    puts $output
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> file_passed file_failed]} {
        incr passed $file_passed
        incr failed $file_failed
    } else {
        puts "[file tail $test]: no tcltest summary, the file did not finish"
        incr broken
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $broken > 0}]
