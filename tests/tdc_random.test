# scripts/tdc_random.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc write_case {name lines} {
    set path [file join $::cases $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc run_random {path} {
    set status [catch {exec tclsh [file join $::root scripts tdc_random.tcl] $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return {}
}

# A staircase on the line 7.5 + 0.8 Tin, clipped at both ends. The two middle points sit
# 0.1 code either side of a step, so swapping them moves each code by 0.6 only.
set staircase {
    {-10 0} {-8 1} {-6 3} {-4 4} {-2 6} {-0.125 7} {0.125 8} {2 9} {4 11} {6 12} {8 14} {10 15}
}

# each point {Tin code} or {Tin code samples rst_rises rst_falls sample_high rst_high}
proc random_log {name points {count {}}} {
    if {$count eq {}} {
        set count [llength $points]
    }
    set lines [list "Circuit: tdc_random" "random_count $count"]
    foreach point $points {
        if {[llength $point] == 2} {
            lappend point 1 1 1 0 0
        }
        lappend lines "random_point [join $point { }]"
    }
    return [write_case $name $lines]
}

proc order_errors {name points} {
    lassign [run_random [random_log $name $points]] status output
    list $status [figure $output order_errors]
}

test random-staircase {a clean staircase clipped at both ends counts nothing} -body {
    order_errors random_staircase.log $staircase
} -result {0 0}

test random-swapped {one swapped pair counts one decrease} -body {
    order_errors random_swapped.log [lreplace $staircase 5 6 {-0.125 8} {0.125 7}]
} -result {0 1}

test random-swapped-reversed {the same swapped pair listed from the highest Tin down} -body {
    order_errors random_swapped_reversed.log [lreverse [lreplace $staircase 5 6 {-0.125 8} {0.125 7}]]
} -result {0 1}

test random-shuffled {the staircase in random order counts nothing} -body {
    set shuffled {}
    foreach index {7 2 11 0 9 4 6 1 10 3 8 5} {
        lappend shuffled [lindex $staircase $index]
    }
    order_errors random_shuffled.log $shuffled
} -result {0 0}

# 3.4 codes above the line, and the next code is lower: once off the line, once a decrease
test random-far {a code far off the line counts, and so does the decrease after it} -body {
    order_errors random_far.log [lreplace $staircase 7 7 {2 13}]
} -result {0 2}

test random-clipped {0 and 15 beyond the scale count nothing, even far from the line} -body {
    order_errors random_clipped.log [concat {{-14 0}} $staircase {{14 15}}]
} -result {0 0}

test random-zero-inside {0 where the line is at 2.6 counts} -body {
    order_errors random_zero_inside.log [lreplace [lrange $staircase 2 end] 0 0 {-6 0}]
} -result {0 1}

test random-full-inside {15 where the line is at 12.4 counts} -body {
    order_errors random_full_inside.log [lreplace [lrange $staircase 0 end-2] end end {6 15}]
} -result {0 1}

test random-pulses {two sample pulses, a missing rst fall and rst high at the next ref edge count} -body {
    set points [lreplace $staircase 2 4 {-6 3 2 1 1 0 0} {-4 4 1 1 0 0 1} {-2 6 1 1 1 1 0}]
    order_errors random_pulses.log $points
} -result {0 3}

test random-print {each conversion is printed with its Tin, code and verdict} -body {
    lassign [run_random [random_log random_print.log [lreplace $staircase 7 7 {2 13}]]] status output
    list [regexp -all -line {^conversion } $output] \
        [regexp -line {^conversion +2\.00 ps +code 13 .*counted: 3\.\d\d codes off the line$} $output] \
        [regexp -line {^conversion +4\.00 ps +code 11 .*counted: decrease$} $output] \
        [regexp -line {^conversion +-8\.00 ps +code  1 .* ok$} $output]
} -result {12 1 1 1}

test random-missing-line {a conversion line fewer than the count fails} -body {
    lindex [run_random [random_log random_missing_line.log [lrange $staircase 1 end] 12]] 0
} -result 1

test random-no-count {a log without the count line fails} -body {
    set path [write_case random_no_count.log [lmap point $staircase {
        string cat "random_point [join $point { }] 1 1 1 0 0"
    }]]
    lassign [run_random $path] status output
    list $status [figure $output order_errors]
} -result {1 {}}

test random-missing-edge {a conversion without its input edges fails} -body {
    set path [random_log random_missing_edge.log [lrange $staircase 1 end] 12]
    set channel [open $path a]
    puts $channel "random_point missing"
    close $channel
    lassign [run_random $path] status output
    list $status [figure $output order_errors]
} -result {1 {}}

test random-garbled {a value that is not a number fails} -body {
    lassign [run_random [random_log random_garbled.log [lreplace $staircase 3 3 {-4 4x}]]] status output
    list $status [figure $output order_errors]
} -result {1 {}}

test random-not-a-code {a code of 7.5 fails} -body {
    lindex [run_random [random_log random_not_a_code.log [lreplace $staircase 3 3 {-4 7.5}]]] 0
} -result 1

test random-duplicate {a Tin listed twice fails} -body {
    lindex [run_random [random_log random_duplicate.log [lreplace $staircase 3 3 {-6 4}]]] 0
} -result 1

test random-no-line {codes only at the ends leave no line, and fail} -body {
    lindex [run_random [random_log random_no_line.log {{-10 0} {-5 0} {0 8} {5 15} {10 15}}]] 0
} -result 1

test random-missing-file {a missing log fails} -body {
    lindex [run_random [file join $cases no_such.log]] 0
} -result 1

cleanupTests
