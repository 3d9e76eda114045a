# scripts/tdc_sweep.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# valid as the synchroniser gives it for rst_n released at 2 ns: low until 13 ns
set valid_good {"clock 1e-09 4e-09" "reset_release 2e-09" "valid_point 3e-09 0"
    "valid_point 7e-09 0" "valid_point 1.1e-08 0" "valid_point 1.5e-08 1" "valid_point 1.9e-08 1"}

# One sample pulse and 1 mW for every tdc_point unless the case gives its own
# sample_count or power_point lines
proc write_case {name lines {valid {}}} {
    if {$valid eq {}} {
        set valid $::valid_good
    }
    foreach {tag value} {sample_count 1 power_point 1} {
        if {[lsearch -glob $lines "$tag *"] < 0} {
            foreach line $lines {
                if {[lindex $line 0] eq "tdc_point" && [llength $line] == 3} {
                    lappend lines "$tag [lindex $line 1] $value"
                }
            }
        }
    }
    lappend lines {*}$valid
    set path [file join $::cases $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc run_sweep {path} {
    set status [catch {exec tclsh [file join $::root scripts tdc_sweep.tcl] $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return {}
}

# ideal staircase over -10 to 10 ps in 0.1 ps steps, listed from high Tin
# down. The LSB is a whole number of steps and the thresholds fall halfway
# between points, so the midpoint estimate is exact.
proc staircase {lsb_steps} {
    set lines {}
    for {set n 100} {$n >= -100} {incr n -1} {
        set code [expr {9 + int(floor(($n - $lsb_steps / 2.0 - 0.5) / $lsb_steps))}]
        lappend lines "tdc_point [expr {$n / 10.0}] [expr {min(15, max(0, $code))}]"
    }
    return $lines
}

test sweep-staircase {known LSB, no errors} -body {
    lassign [run_sweep [write_case sweep_staircase.log [staircase 12]]] status output
    list $status [figure $output nonmonotonic_steps] [figure $output missing_codes] \
        [figure $output codes_spanned] [format %.3f [figure $output lsb_ps]]
} -result {0 0 0 16 1.200}

test sweep-staircase-coarse {twice the LSB reads twice} -body {
    lassign [run_sweep [write_case sweep_coarse.log [staircase 24]]] status output
    list $status [figure $output codes_spanned] [format %.3f [figure $output lsb_ps]]
} -result {0 9 2.400}

test sweep-transitions {transition lines at the midpoints} -body {
    lassign [run_sweep [write_case sweep_short.log {"tdc_point 2 9" "tdc_point 0 8" "tdc_point 1 8" "tdc_point 3 10"}]] status output
    list $status [regexp -all -line -inline {^transition .*$} $output]
} -result {0 {{transition 1.5 8 9} {transition 2.5 9 10}}}

test sweep-decrease {a decrease and a missing code are counted} -body {
    set lines {"tdc_point 0 4" "tdc_point 1 5" "tdc_point 2 7" "tdc_point 3 6" "tdc_point 4 7" "tdc_point 5 9"}
    lassign [run_sweep [write_case sweep_faults.log $lines]] status output
    list $status [figure $output nonmonotonic_steps] [figure $output missing_codes] \
        [figure $output codes_spanned] [figure $output lsb_ps]
} -result {0 1 1 5 1}

test sweep-one-transition {a single transition fails} -body {
    lindex [run_sweep [write_case sweep_one.log {"tdc_point 0 8" "tdc_point 1 9" "tdc_point 2 9"}]] 0
} -result 1

test sweep-fraction {a code that is not an integer fails} -body {
    lindex [run_sweep [write_case sweep_fraction.log {"tdc_point 0 8" "tdc_point 1 8.5" "tdc_point 2 9" "tdc_point 3 10"}]] 0
} -result 1

test sweep-short-line {a tagged line with one field fails} -body {
    lindex [run_sweep [write_case sweep_field.log {"tdc_point 0 8" "tdc_point 1" "tdc_point 2 9" "tdc_point 3 10"}]] 0
} -result 1

test sweep-missing-file {a missing log fails} -body {
    lindex [run_sweep [file join $cases no_such.log]] 0
} -result 1

test sweep-valid-good {valid low before the first code and high from it} -body {
    lassign [run_sweep [write_case sweep_valid_good.log [staircase 12]]] status output
    list $status [figure $output valid_errors]
} -result {0 0}

test sweep-valid-early {valid one cycle early counts once} -body {
    set valid [lreplace $valid_good 4 4 "valid_point 1.1e-08 1"]
    lassign [run_sweep [write_case sweep_valid_early.log [staircase 12] $valid]] status output
    list $status [figure $output valid_errors]
} -result {0 1}

test sweep-valid-late {valid one cycle late counts once} -body {
    set valid [lreplace $valid_good 5 5 "valid_point 1.5e-08 0"]
    lassign [run_sweep [write_case sweep_valid_late.log [staircase 12] $valid]] status output
    list $status [figure $output valid_errors]
} -result {0 1}

test sweep-valid-inverted {valid inverted at every sample counts every sample} -body {
    set valid [lrange $valid_good 0 1]
    foreach {time level} {3e-09 1 7e-09 1 1.1e-08 1 1.5e-08 0 1.9e-08 0} {
        lappend valid "valid_point $time $level"
    }
    lassign [run_sweep [write_case sweep_valid_inverted.log [staircase 12] $valid]] status output
    list $status [figure $output valid_errors]
} -result {0 5}

test sweep-valid-absent {a log without valid samples fails} -body {
    lindex [run_sweep [write_case sweep_valid_absent.log [staircase 12] [lrange $valid_good 0 1]]] 0
} -result 1

test sweep-valid-no-release {a log without the rst_n release fails} -body {
    lindex [run_sweep [write_case sweep_valid_no_release.log [staircase 12] [lreplace $valid_good 1 1]]] 0
} -result 1

test sweep-valid-garbled {a valid level that is not 0 or 1 fails} -body {
    lindex [run_sweep [write_case sweep_valid_garbled.log [staircase 12] [lreplace $valid_good 3 3 "valid_point 7e-09 0.6"]]] 0
} -result 1

test sweep-default-log {the log defaults to SIGNOFF_DIR/run.log} -body {
    file mkdir [file join $cases sweep_run]
    file copy -force [file join $cases sweep_staircase.log] [file join $cases sweep_run run.log]
    set env(SIGNOFF_DIR) [file join $cases sweep_run]
    set status [catch {exec tclsh [file join $root scripts tdc_sweep.tcl] 2>@1} output]
    unset env(SIGNOFF_DIR)
    list $status [format %.3f [figure $output lsb_ps]]
} -result {0 1.200}

test sweep-lost-none {one sample a conversion reads no loss} -body {
    lassign [run_sweep [write_case sweep_staircase.log [staircase 12]]] status output
    list $status [figure $output lost_conversions]
} -result {0 0}

test sweep-lost-counted {missing and doubled sample pulses are both counted} -body {
    set lines {"tdc_point 0 7" "tdc_point 1 8" "tdc_point 2 9" "tdc_point 3 10"
        "sample_count 0 1" "sample_count 1 0" "sample_count 2 2" "sample_count 3 1"}
    lassign [run_sweep [write_case sweep_lost.log $lines]] status output
    list $status [figure $output lost_conversions] [figure $output nonmonotonic_steps]
} -result {0 2 0}

test sweep-lost-absent {no sample_count lines fails} -body {
    set lines {"tdc_point 0 7" "tdc_point 1 8" "tdc_point 2 9" "sample_count 9 1"}
    set path [write_case sweep_lost_absent.log $lines]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [regsub -all -line {^sample_count .*$} $text ""]
    close $channel
    lassign [run_sweep $path] status output
    list $status [string match "*0 sample_count lines*" $output]
} -result {1 1}

test sweep-lost-garbled {a fractional pulse count fails} -body {
    set lines {"tdc_point 0 7" "tdc_point 1 8" "tdc_point 2 9"
        "sample_count 0 1" "sample_count 1 0.5" "sample_count 2 1"}
    lindex [run_sweep [write_case sweep_lost_garbled.log $lines]] 0
} -result 1

set four_points {"tdc_point -1 7" "tdc_point 0 8" "tdc_point 1 9" "tdc_point 2 10"}

test sweep-power-highest {the highest cycle and its input, in the middle of the sweep} -body {
    set lines [list {*}$four_points "power_point -1 1.10" "power_point 0 1.38" \
        "power_point 1 0.69" "power_point 2 1.19"]
    lassign [run_sweep [write_case sweep_power.log $lines]] status output
    list $status [figure $output power_max_mw] [regexp -line -inline {^power_max_at .*$} $output]
} -result {0 1.38 {{power_max_at 0}}}

test sweep-power-first {the highest cycle at the lowest input} -body {
    set lines [list {*}$four_points "power_point 2 1.10" "power_point 1 0.55" \
        "power_point 0 1.19" "power_point -1 1.21"]
    lassign [run_sweep [write_case sweep_power_first.log $lines]] status output
    list $status [figure $output power_max_mw] [regexp -line -inline {^power_max_at .*$} $output]
} -result {0 1.21 {{power_max_at -1}}}

test sweep-power-last {the highest cycle at the highest input} -body {
    set lines [list {*}$four_points "power_point -1 1.21" "power_point 0 0.55" \
        "power_point 1 1.10" "power_point 2 2.42"]
    lassign [run_sweep [write_case sweep_power_last.log $lines]] status output
    list $status [figure $output power_max_mw] [regexp -line -inline {^power_max_at .*$} $output]
} -result {0 2.42 {{power_max_at 2}}}

test sweep-power-missing {a conversion without its power line fails} -body {
    set lines [list {*}$four_points "power_point -1 1.1" "power_point 0 1.2" "power_point 1 1.1"]
    lassign [run_sweep [write_case sweep_power_missing.log $lines]] status output
    list $status [string match "*3 power_point lines for 4*" $output]
} -result {1 1}

test sweep-power-other-input {a power line at an input the sweep does not have fails} -body {
    set lines [list {*}$four_points "power_point -1 1.1" "power_point 0 1.2" \
        "power_point 1 1.1" "power_point 3 1.1"]
    lindex [run_sweep [write_case sweep_power_other.log $lines]] 0
} -result 1

test sweep-power-garbled {a power that is not a number fails} -body {
    set lines [list {*}$four_points "power_point -1 1.1" "power_point 0 mW" \
        "power_point 1 1.1" "power_point 2 1.1"]
    lindex [run_sweep [write_case sweep_power_garbled.log $lines]] 0
} -result 1

test sweep-power-failed-measure {the bench's -1 for a failed measure fails} -body {
    set lines [list {*}$four_points "power_point -1 1.1" "power_point 0 -1" \
        "power_point 1 1.1" "power_point 2 1.1"]
    lindex [run_sweep [write_case sweep_power_failed.log $lines]] 0
} -result 1

cleanupTests
