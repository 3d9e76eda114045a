# scripts/ta_transfer.tcl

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

proc run_transfer {path} {
    set status [catch {exec tclsh [file join $::root scripts ta_transfer.tcl] $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return {}
}

proc gains {output} {
    lmap line [regexp -all -line -inline {^gain = \S+$} $output] {lindex $line 2}
}

# Tout of the vernier law
proc law {tau tv tin} {
    expr {$tau * log(($tv + $tin) / ($tv - $tin)) - $tin}
}

# ta_point lines for Tin = -15 to 15 ps from a Tout command
proc sweep {command {order increasing}} {
    set lines {}
    for {set tin -15} {$tin <= 15} {incr tin} {
        lappend lines "ta_point $tin [{*}$command $tin]"
    }
    if {$order eq "decreasing"} {
        set lines [lreverse $lines]
    }
    return $lines
}

proc linear {gain offset tin} {
    expr {$gain * $tin + $offset}
}

test transfer-linear {constant gain 32 with an offset} -body {
    lassign [run_transfer [write_case transfer_linear.log [sweep {linear 32.0 7.0}]]] status output
    list $status [lsort -unique [lmap g [gains $output] {format %.4f $g}]] [llength [gains $output]] \
        [format %.4f [figure $output gain_error_pct]] [format %.4f [figure $output gain_error_wide_pct]]
} -result {0 32.0000 10 0.0000 0.0000}

test transfer-sign {an inverting amplifier reads a negative gain} -body {
    lassign [run_transfer [write_case transfer_inverted.log [sweep {linear -16.0 0.0}] ]] status output
    list $status [lsort -unique [lmap g [gains $output] {format %.4f $g}]]
} -result {0 -16.0000}

# two stages of the law in cascade, gain 5.5 each at small Tin
proc cascade {tin} {
    law 520.0 160.0 [law 130.0 40.0 $tin]
}

test transfer-law {gain of two law stages against a direct evaluation} -body {
    lassign [run_transfer [write_case transfer_law.log [sweep cascade decreasing]]] status output
    set expected {}
    for {set m 1} {$m <= 10} {incr m} {
        lappend expected [format %.4f [expr {([cascade $m] - [cascade -$m]) / (2.0 * $m)}]]
    }
    set reference [expr {([cascade 2] - [cascade -2]) / 4.0}]
    set worst 0.0
    foreach m {1 10} {
        set gain [expr {([cascade $m] - [cascade -$m]) / (2.0 * $m)}]
        set worst [expr {max($worst, abs($gain / $reference - 1.0) * 100.0)}]
    }
    list $status [expr {[lmap g [gains $output] {format %.4f $g}] eq $expected}] \
        [expr {abs([figure $output gain_error_pct] - $worst) < 1e-3}]
} -result {0 1 1}

# the worst magnitude is at 1 ps in one case and at 10 ps in the other
proc droop_small {tin} {
    expr {abs($tin) <= 1 ? 28.0 * $tin : 32.0 * $tin + ($tin > 0 ? -1.0 : 1.0) * (abs($tin) >= 10 ? 0.1 * abs($tin) : 0.0)}
}
proc droop_large {tin} {
    expr {abs($tin) == 10 ? 24.0 * $tin : (abs($tin) == 1 ? 31.0 * $tin : 32.0 * $tin)}
}

test transfer-worst-small {worst error at 1 ps} -body {
    lassign [run_transfer [write_case transfer_worst_small.log [sweep droop_small]]] status output
    list $status [format %.3f [figure $output gain_error_pct]]
} -result {0 12.500}

test transfer-worst-large {worst error at 10 ps} -body {
    lassign [run_transfer [write_case transfer_worst_large.log [sweep droop_large decreasing]]] status output
    list $status [format %.3f [figure $output gain_error_pct]]
} -result {0 25.000}

proc wide_droop {tin} {
    expr {abs($tin) == 15 ? 16.0 * $tin : 32.0 * $tin}
}

test transfer-wide {the wide figure reaches 15 ps, the narrow one does not} -body {
    lassign [run_transfer [write_case transfer_wide.log [sweep wide_droop]]] status output
    list $status [format %.3f [figure $output gain_error_pct]] [format %.3f [figure $output gain_error_wide_pct]]
} -result {0 0.000 50.000}

test transfer-stage-fit {tau and Tv of each stage from the law} -body {
    set lines [sweep cascade]
    foreach tin {-60 -48 -44 -36 -30 -24 -18 -12 -6 -2 2 6 12 18 24 30 36 44 48 60} {
        if {abs($tin) < 40} {
            lappend lines "stage1_point $tin [law 130.0 40.0 $tin]"
        } else {
            lappend lines "stage1_point $tin [expr {$tin > 0 ? 500.0 : -500.0}]"
        }
    }
    for {set tin -150} {$tin <= 150} {incr tin 15} {
        lappend lines "stage2_point $tin [law 544.0 160.0 $tin]"
    }
    lassign [run_transfer [write_case transfer_stages.log $lines]] status output
    list $status {*}[lmap name {tau1_ps tv1_ps g1 tau2_ps tv2_ps g2} {format %.3f [figure $output $name]}]
} -result {0 130.000 40.000 5.500 544.000 160.000 5.800}

test transfer-no-stages {stage figures only when stage lines are present} -body {
    lassign [run_transfer [file join $cases transfer_linear.log]] status output
    list $status [figure $output tau1_ps] [figure $output g2]
} -result {0 {} {}}

test transfer-no-fifteen {points at 15 ps are required} -body {
    set lines [lmap line [sweep {linear 32.0 0.0}] {expr {[string match "ta_point 15 *" $line] ? [continue] : $line}}]
    lindex [run_transfer [write_case transfer_no_fifteen.log $lines]] 0
} -result 1

test transfer-no-reference {points at 2 ps are required} -body {
    set lines [lmap line [sweep {linear 32.0 0.0}] {expr {[string match "ta_point -2 *" $line] ? [continue] : $line}}]
    lindex [run_transfer [write_case transfer_no_reference.log $lines]] 0
} -result 1

test transfer-garbled {a tagged line that does not parse fails} -body {
    lindex [run_transfer [write_case transfer_garbled.log [linsert [sweep {linear 32.0 0.0}] 5 "ta_point 3 1.2.3"]]] 0
} -result 1

test transfer-duplicate {a Tin listed twice fails} -body {
    lindex [run_transfer [write_case transfer_duplicate.log [linsert [sweep {linear 32.0 0.0}] 5 "ta_point 3 90"]]] 0
} -result 1

test transfer-missing-file {a missing log fails} -body {
    lindex [run_transfer [file join $cases no_such.log]] 0
} -result 1

test transfer-linear-stage {a linear stage gives its gain and no tau} -body {
    set lines [sweep {linear 32.0 0.0}]
    foreach tin {-4 -3 -2 -1 1 2 3 4} {
        lappend lines "stage1_point $tin [expr {7.0 * $tin}]"
    }
    lassign [run_transfer [write_case transfer_linear_stage.log $lines]] status output
    list $status [format %.3f [figure $output g1]] [string match "*tau1_ps*" $output]
} -result {0 7.000 0}

test transfer-bad-stage {stage lines with no consistent fit and no gain fail} -body {
    set lines [sweep {linear 32.0 0.0}]
    foreach tin {-3 -2 -1 1 2 3} {
        lappend lines "stage1_point $tin 0"
    }
    lindex [run_transfer [write_case transfer_bad_stage.log $lines]] 0
} -result 1

test transfer-missing-edge {a point whose edge the bench did not find fails} -body {
    lassign [run_transfer [write_case transfer_missing_edge.log [linsert [sweep {linear 32.0 0.0}] 5 "ta_point 3.5 missing"]]] status output
    list $status [string match "*no stage edge at Tin = 3.5 ps*" $output]
} -result {1 1}

# Beyond 10 ps a stage that did not decide is counted, and the wide flatness covers the
# points that decided: here the gain grows by 1 % a ps above 10 ps, up to 13 ps.
proc growing {tin} {
    set magnitude [expr {abs($tin)}]
    set gain [expr {$magnitude <= 10 ? 30.0 : 30.0 * (1.0 + 0.01 * ($magnitude - 10))}]
    expr {$gain * $tin}
}

test transfer-wide-undecided {undecided points beyond 10 ps are counted, not read} -body {
    set lines [lmap line [sweep growing] {
        set tin [lindex $line 1]
        expr {abs($tin) >= 14 ? "ta_point $tin missing" : $line}
    }]
    lassign [run_transfer [write_case transfer_wide_undecided.log $lines]] status output
    list $status [figure $output wide_undecided_points] \
        [format %.2f [figure $output gain_error_wide_pct]] [format %.2f [figure $output gain_error_pct]]
} -result {0 4 3.00 0.00}

test transfer-wide-undecided-one-side {one undecided side at 15 ps, the other read} -body {
    set lines [lmap line [sweep growing decreasing] {
        set tin [lindex $line 1]
        expr {$tin == -15 ? "ta_point $tin missing" : $line}
    }]
    lassign [run_transfer [write_case transfer_wide_one_side.log $lines]] status output
    list $status [figure $output wide_undecided_points] [format %.2f [figure $output gain_error_wide_pct]]
} -result {0 1 4.00}

test transfer-missing-garbled {a missing line with a garbled Tin fails} -body {
    lassign [run_transfer [write_case transfer_missing_garbled.log \
        [linsert [sweep {linear 32.0 0.0}] 3 "ta_point 1x4 missing"]]] status output
    list $status [string match "*garbled*" $output]
} -result {1 1}

cleanupTests
