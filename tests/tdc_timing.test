# scripts/tdc_timing.tcl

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

proc run_timing {path} {
    set status [catch {exec tclsh [file join $::root scripts tdc_timing.tcl] $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return {}
}

# the eight cases of the bench, each {Tin conversion_ns reset_ns code over under}
set good_cases {
    {-50 1.5 2.1 0 0 1} {-20 1.6 2.2 2 0 0} {-10 1.7 2.3 4 0 0} {0 1.8 2.4 8 0 0}
    {10 1.9 2.5 12 0 0} {20 2.0 2.6 14 0 0} {50 1.4 2.0 15 1 0} {none 2.9 3.3 15 1 0}
}

# rst_n released at 3.5 ns (clk low, valid from 17 ns) and at 50.0 ns after a pulse
# from 47.5 ns (clk high, valid from 61 ns), valid sampled in the middle of each cycle
proc valid_lines {levels} {
    set lines {"clock 1e-09 4e-09" "reset_release 3.5e-09" "reset_assert 4.75e-08" "reset_release 5e-08"}
    set k 0
    foreach level $levels {
        lappend lines "valid_point [expr {(1 + 4 * $k + 2) * 1e-9}] $level"
        incr k
    }
    return $lines
}
set good_valid {0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 1 1}

# The block line of a case: input pair, stages and rst at fixed fractions of its times,
# and the input pair's arm latch last
proc block_line {tin conversion reset} {
    if {[string is double -strict $conversion] && [string is double -strict $reset]} {
        set times [list [expr {0.05 * $conversion}] [expr {0.3 * $conversion}] [expr {0.8 * $conversion}] \
            $conversion [expr {(3 * $conversion + $reset) / 4}] [expr {($conversion + $reset) / 2}] $reset]
    } else {
        set times [list 0.1 0.5 1.0 $conversion 2.0 2.1 $reset]
    }
    return "timing_blocks $tin [join $times { }] xdut.xin.xref.armed"
}

proc timing_log {name case_list {valid {}} {blocks 1}} {
    if {$valid eq {}} {
        set valid $::good_valid
    }
    set lines {"Circuit: tdc_timing"}
    foreach case $case_list {
        lassign $case tin conversion reset code over under
        lappend lines "timing_case $tin $conversion $reset 0 $code $over $under"
        if {$blocks} {
            lappend lines [block_line $tin $conversion $reset]
        }
    }
    return [write_case $name [concat $lines [valid_lines $valid]]]
}

test timing-good {worst times and no errors} -body {
    lassign [run_timing [timing_log timing_good.log $good_cases]] status output
    list $status {*}[lmap name {conversion_ns reset_ns range_errors valid_errors} {figure $output $name}]
} -result {0 2.9 3.3 0 0}

# the worst case first, then last, for each time
test timing-worst-first {the worst case listed first} -body {
    set list [linsert [lrange $good_cases 0 6] 0 {-30.5 3.1 3.4 0 0 1}]
    lassign [run_timing [timing_log timing_worst_first.log $list]] status output
    list $status [figure $output conversion_ns] [figure $output reset_ns]
} -result {0 3.1 3.4}

test timing-worst-last {the worst case listed last} -body {
    set list [lreverse [linsert [lrange $good_cases 0 6] 0 {-30.5 3.1 3.4 0 0 1}]]
    lassign [run_timing [timing_log timing_worst_last.log $list]] status output
    list $status [figure $output conversion_ns] [figure $output reset_ns]
} -result {0 3.1 3.4}

test timing-separate-worst {conversion and reset worst in different cases} -body {
    set list [lreplace $good_cases 1 2 {-20 3.0 3.05 2 0 0} {-10 1.0 3.45 4 0 0}]
    lassign [run_timing [timing_log timing_separate.log $list]] status output
    list $status [figure $output conversion_ns] [figure $output reset_ns]
} -result {0 3 3.45}

test timing-flag-swapped {under in place of over beyond range counts} -body {
    set list [lreplace $good_cases 6 6 {50 1.4 2.0 15 0 1}]
    lassign [run_timing [timing_log timing_flag_swapped.log $list]] status output
    list $status [figure $output range_errors]
} -result {0 1}

test timing-sign {codes of the wrong sign count at both ends and in order} -body {
    set list [lreplace $good_cases 0 0 {-50 1.5 2.1 15 1 0}]
    lassign [run_timing [timing_log timing_sign.log $list]] status output
    list $status [figure $output range_errors]
} -result {0 2}

test timing-no-fb {a missing fb edge must read 15 with over} -body {
    set list [lreplace $good_cases 7 7 {none 2.9 3.3 8 0 0}]
    lassign [run_timing [timing_log timing_no_fb.log $list]] status output
    list $status [figure $output range_errors]
} -result {0 1}

test timing-centre {Tin = 0 away from the centre codes counts} -body {
    set list [lreplace $good_cases 3 3 {0 1.8 2.4 13 0 0}]
    lassign [run_timing [timing_log timing_centre.log $list]] status output
    list $status [figure $output range_errors]
} -result {0 2}

test timing-valid-early {valid one cycle early after each release} -body {
    set valid {0 0 0 1 1 1 1 1 1 1 1 1 0 0 1 1 1}
    lassign [run_timing [timing_log timing_valid_early.log $good_cases $valid]] status output
    list $status [figure $output valid_errors]
} -result {0 2}

test timing-valid-held {valid held through an rst_n pulse} -body {
    set valid {0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1}
    lassign [run_timing [timing_log timing_valid_held.log $good_cases $valid]] status output
    list $status [figure $output valid_errors]
} -result {0 3}

test timing-busy {a node away from idle at the next ref edge fails} -body {
    set path [timing_log timing_busy.log $good_cases]
    set channel [open $path a]
    puts $channel "busy_node 10 xdut.a2\ntiming_case 30.5 1.9 3.9 1 15 1 0"
    close $channel
    lassign [run_timing $path] status output
    list $status [string match "*away from idle*" $output]
} -result {1 1}

test timing-missing {a case with a missing edge fails} -body {
    set path [timing_log timing_missing.log $good_cases]
    set channel [open $path a]
    puts $channel "timing_case 10 missing"
    close $channel
    lindex [run_timing $path] 0
} -result 1

test timing-garbled {a value that is not a number fails} -body {
    set list [lreplace $good_cases 2 2 {-10 1.7 oops 4 0 0}]
    lindex [run_timing [timing_log timing_garbled.log $list]] 0
} -result 1

test timing-order {a reset time below the conversion time fails} -body {
    set list [lreplace $good_cases 2 2 {-10 2.7 2.3 4 0 0}]
    lindex [run_timing [timing_log timing_order.log $list]] 0
} -result 1

test timing-duplicate {a Tin listed twice fails} -body {
    set list [lreplace $good_cases 2 2 {0 1.7 2.3 8 0 0}]
    lindex [run_timing [timing_log timing_duplicate.log $list]] 0
} -result 1

test timing-no-cases {a log without cases fails} -body {
    lindex [run_timing [write_case timing_empty.log [valid_lines $good_valid]]] 0
} -result 1

test timing-no-valid {a log without valid samples fails} -body {
    set lines {}
    foreach case $good_cases {
        lassign $case tin conversion reset code over under
        lappend lines "timing_case $tin $conversion $reset 0 $code $over $under" [block_line $tin $conversion $reset]
    }
    lindex [run_timing [write_case timing_no_valid.log $lines]] 0
} -result 1

test timing-blocks {the block times of every case are passed through} -body {
    lassign [run_timing [timing_log timing_blocks.log $good_cases]] status output
    list $status [regexp -all -line {^blocks +\S+ +\S+ +\S+ +\S+ +\S+ +\S+ +\S+ +\S+ xdut\.xin\.xref\.armed$} $output] \
        [regexp -line {^blocks +10 +0\.095 +0\.570 +1\.520 +1\.900 +2\.050 +2\.200 +2\.500 } $output] \
        [regexp -line {^blocks +none +0\.145 +0\.870 +2\.320 +2\.900 +3\.000 +3\.100 +3\.300 } $output]
} -result {0 8 1 1}

test timing-blocks-missing {a case without its block line fails} -body {
    set path [timing_log timing_blocks_missing.log [lrange $good_cases 0 6] {} 1]
    set channel [open $path a]
    puts $channel "timing_case none 2.9 3.3 0 15 1 0"
    close $channel
    lassign [run_timing $path] status output
    list $status [figure $output reset_ns]
} -result {1 {}}

test timing-blocks-edge {a block line with a missing edge fails} -body {
    set path [timing_log timing_blocks_edge.log [lrange $good_cases 0 6]]
    set channel [open $path a]
    puts $channel "timing_case none 2.9 3.3 0 15 1 0\ntiming_blocks none missing"
    close $channel
    lindex [run_timing $path] 0
} -result 1

test timing-blocks-garbled {a block time that is not a number fails} -body {
    set path [timing_log timing_blocks_garbled.log [lrange $good_cases 0 6]]
    set channel [open $path a]
    puts $channel "timing_case none 2.9 3.3 0 15 1 0\ntiming_blocks none 0.1 0.8 2.2 2.9 3.0 3,1 3.3 xdut.rst"
    close $channel
    lindex [run_timing $path] 0
} -result 1

test timing-blocks-mismatch {a block line whose idle time is not the case's reset time fails} -body {
    set path [timing_log timing_blocks_mismatch.log [lrange $good_cases 0 6]]
    set channel [open $path a]
    puts $channel "timing_case none 2.9 3.3 0 15 1 0\ntiming_blocks none 0.1 0.8 2.2 2.9 3.0 3.1 3.2 xdut.rst"
    close $channel
    lindex [run_timing $path] 0
} -result 1

test timing-blocks-order {rst falling before rst rising fails} -body {
    set path [timing_log timing_blocks_order.log [lrange $good_cases 0 6]]
    set channel [open $path a]
    puts $channel "timing_case none 2.9 3.3 0 15 1 0\ntiming_blocks none 0.1 0.8 2.2 2.9 3.1 3.0 3.3 xdut.rst"
    close $channel
    lindex [run_timing $path] 0
} -result 1

test timing-blocks-beyond {a stage time beyond the idle time fails} -body {
    set path [timing_log timing_blocks_beyond.log [lrange $good_cases 0 6]]
    set channel [open $path a]
    puts $channel "timing_case none 2.9 3.3 0 15 1 0\ntiming_blocks none 0.1 0.8 3e9 2.9 3.0 3.1 3.3 xdut.rst"
    close $channel
    lindex [run_timing $path] 0
} -result 1

test timing-idle-high {an input pair still disarmed at the next ref edge fails} -body {
    set path [timing_log timing_idle_high.log [lrange $good_cases 0 6]]
    set channel [open $path a]
    puts $channel "busy_node 0 xdut.xin.xref.armed\ntiming_case none 2.9 3.3 1 15 1 0\ntiming_blocks none 0.1 0.8 2.2 2.9 3.0 3.1 3.3 xdut.xin.xref.armed"
    close $channel
    lassign [run_timing $path] status output
    list $status [string match "*away from idle*" $output] [figure $output reset_ns]
} -result {1 1 {}}

test timing-idle-named {a node named away from idle fails even where the count reads 0} -body {
    set path [timing_log timing_idle_named.log $good_cases]
    set channel [open $path a]
    puts $channel "busy_node 20 xdut.xs2.xslow_a_x_s1"
    close $channel
    lassign [run_timing $path] status output
    list $status [string match "*not at idle*xslow_a_x_s1*" $output]
} -result {1 1}

test timing-missing-file {a missing log fails} -body {
    lindex [run_timing [file join $cases no_such.log]] 0
} -result 1

cleanupTests
