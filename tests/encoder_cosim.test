# Encoder bridge and its Verilator library in plain ngspice (make cosim first)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
testConstraint cosim [file exists [file join $root build cosim tdc_encoder_cosim.so]]

# The deck names its library relative to the project root, so ngspice runs there.
proc run_deck {} {
    set status [catch {exec sh -c "cd '$::root' && ngspice -b tests/cases/encoder_cosim.sp 2>&1"} output]
    return [list $status $output]
}

test cosim-library {the library is built} -body {
    testConstraint cosim
} -result 1

test cosim-deck {every vector, valid timing and reset check out} -constraints cosim -body {
    lassign [run_deck] status output
    set points [llength [regexp -all -line -inline {^encoder_point .*$} $output]]
    set loaded [expr {![string match "*failed to load*" $output]}]
    regexp -line {^failures = (\S+)$} $output -> failures
    list $status $loaded $points $failures
} -result {0 1 11 0}

test cosim-codes {codes read back as expected} -constraints cosim -body {
    lassign [run_deck] status output
    lmap line [regexp -all -line -inline {^encoder_point .*$} $output] {lrange $line 1 end}
} -result {{1 8 0 0 1} {2 15 0 0 1} {3 0 0 0 1} {4 11 0 0 1} {5 6 0 0 1} {6 15 1 0 1} {7 0 0 1 1} {8 15 1 1 1} {9 1 0 0 1} {10 14 0 0 1} {11 8 0 0 1}}

cleanupTests
