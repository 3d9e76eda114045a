# scripts/ta_offset.tcl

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

# exit status, then output with stderr
proc run_offset {path} {
    set status [catch {exec tclsh [file join $::root scripts ta_offset.tcl] $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return {}
}

# linear amplifier with gain 32, offset 1.3 ps, listed in falling Tin order
test offset-linear {zero crossing of a shifted line} -body {
    set lines {"Circuit: ta_offset"}
    for {set tin 10} {$tin >= -10} {incr tin -1} {
        lappend lines "ta_point $tin [expr {32.0 * ($tin - 1.3)}]"
    }
    lassign [run_offset [write_case offset_linear.log $lines]] status output
    list $status [format %.4f [figure $output offset_ps]]
} -result {0 1.3000}

test offset-negative {negative offset keeps its sign} -body {
    set lines {}
    foreach tin {-3 -2 -1 0 1 2 3} {
        lappend lines "ta_point $tin [expr {30.0 * $tin + 45.0}]"
    }
    lassign [run_offset [write_case offset_negative.log $lines]] status output
    list $status [format %.4f [figure $output offset_ps]]
} -result {0 -1.5000}

test offset-exact-zero {a point exactly at zero is the crossing} -body {
    lassign [run_offset [write_case offset_zero.log {"ta_point -1 -20" "ta_point 0.5 0" "ta_point 2 40"}]] status output
    list $status [figure $output offset_ps]
} -result {0 0.5}

test offset-two-crossings {two sign changes fail} -body {
    lassign [run_offset [write_case offset_twice.log {"ta_point -2 -5" "ta_point -1 5" "ta_point 0 -5" "ta_point 1 5"}]] status output
    list $status [string match *crosses* $output]
} -result {1 1}

test offset-no-crossing {no sign change fails} -body {
    lindex [run_offset [write_case offset_none.log {"ta_point -2 5" "ta_point 2 50"}]] 0
} -result 1

test offset-garbled {a tagged line that does not parse fails} -body {
    lindex [run_offset [write_case offset_garbled.log {"ta_point -2 -5" "ta_point 0 oops" "ta_point 2 5"}]] 0
} -result 1

test offset-missing-file {a missing log fails} -body {
    lindex [run_offset [file join $cases no_such.log]] 0
} -result 1

test offset-no-points {a log without points fails} -body {
    lindex [run_offset [write_case offset_empty.log {"tran done" "ta_pointer 1 2"}]] 0
} -result 1

test offset-missing-edge {a search point whose edge the bench did not find fails} -body {
    lassign [run_offset [write_case offset_missing_edge.log {"ta_point 0 65.1" "ta_point -4 -70.5" "ta_point -1.92 missing"}]] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

# the points of a search as the bench prints them, crossing between the last two
test offset-search {a search ending in a tight bracket} -body {
    lassign [run_offset [write_case offset_search.log {"ta_point 0 -147.5" "ta_point 4 -15.9" "ta_point 6 48.7" "ta_point 4.49 -0.03" "ta_point 4.5 0.3"}]] status output
    list $status [format %.4f [figure $output offset_ps]]
} -result {0 4.4909}

cleanupTests
