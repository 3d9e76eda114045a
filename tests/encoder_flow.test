# scripts/encoder_flow.tcl, its report readers on excerpts of the flow's logs

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases encoder_flow]

# sourced, the script defines its procs and runs no flow
source [file join $root scripts encoder_flow.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# error message without the folder
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error: $message"
    }
    return [string map [list $::cases/ {}] $message]
}

# route violations

test route-clean {the last of three iterations, an empty report} -body {
    encoder_flow::route_violations [case route_clean.log] [case route_clean.rpt]
} -result 0

test route-open {two violations left, listed in the report} -body {
    encoder_flow::route_violations [case route_open.log] [case route_open.rpt]
} -result 2

test route-disagree {a count that the report does not bear out} -body {
    failure {encoder_flow::route_violations [case route_clean.log] [case route_open.rpt]}
} -result {route_open.rpt lists 2 violations, route_clean.log counts 0}

test route-garbled {a count that is not a number} -body {
    failure {encoder_flow::route_violations [case route_garbled.log] [case route_clean.rpt]}
} -result {route_garbled.log: violation count '0x' is not a count}

test route-unfinished {a log without a violation count} -body {
    failure {encoder_flow::route_violations [case route_none.log] [case route_clean.rpt]}
} -result {route_none.log: no violation count from the detailed router}

test route-missing-log {no router log} -body {
    failure {encoder_flow::route_violations [case absent.log] [case route_clean.rpt]}
} -result {cannot read absent.log}

test route-missing-report {no router report} -body {
    failure {encoder_flow::route_violations [case route_clean.log] [case absent.rpt]}
} -result {cannot read absent.rpt}

# worst slack of one corner

test slack-setup {a negative setup slack keeps its sign} -body {
    encoder_flow::worst_slack [case timing_slow.log] max
} -result -0.123

test slack-hold {hold slack from the same log} -body {
    encoder_flow::worst_slack [case timing_slow.log] min
} -result 0.2272

test slack-garbled {a slack that is not a number} -body {
    failure {encoder_flow::worst_slack [case timing_garbled.log] max}
} -result {timing_garbled.log: not a number '0.07.04'}

test slack-unconstrained {no constrained path gives no slack} -body {
    failure {encoder_flow::worst_slack [case timing_unconstrained.log] min}
} -result {timing_unconstrained.log: not a number 'INF'}

test slack-twice {two setup lines in one log} -body {
    failure {encoder_flow::worst_slack [case timing_twice.log] max}
} -result {timing_twice.log: expected one 'worst slack max' line, found 2}

test slack-absent {a log without the line} -body {
    failure {encoder_flow::worst_slack [case timing_garbled.log] typ}
} -result {timing_garbled.log: expected one 'worst slack typ' line, found 0}

test slack-missing {no timing log} -body {
    failure {encoder_flow::worst_slack [case absent.log] max}
} -result {cannot read absent.log}

# worst over both corners, in both orders

proc corner_slacks {side order} {
    set values {}
    foreach corner $order {
        lappend values [encoder_flow::worst_slack [case timing_$corner.log] $side]
    }
    return [encoder_flow::worst $values]
}

test worst-setup-slow-first {setup fails at slow, listed first} -body {
    corner_slacks max {slow fast}
} -result -0.123

test worst-setup-slow-last {setup fails at slow, listed last} -body {
    corner_slacks max {fast slow}
} -result -0.123

test worst-hold-fast-first {hold is worst at fast, listed first} -body {
    corner_slacks min {fast slow}
} -result 0.067

test worst-hold-fast-last {hold is worst at fast, listed last} -body {
    corner_slacks min {slow fast}
} -result 0.067

test worst-none {no corner timed} -body {
    failure {encoder_flow::worst {}}
} -result {no slack to compare}

# printed figures

test figure-line {a figure as signoff reads it} -body {
    encoder_flow::figure setup_slack_ns -0.123
} -output "setup_slack_ns = -0.123\n"

cleanupTests
