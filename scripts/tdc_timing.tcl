# Worst conversion and reset time, range cases and valid around reset, from tdc_timing

source [file join [file dirname [info script]] log_points.tcl]

set path [logpoints::log_path $argv]
set cases [logpoints::read_words $path timing_case]
if {[llength $cases] == 0} {
    logpoints::fail "$path: no timing_case lines"
}

# timing_case TIN CONVERSION_NS RESET_NS BUSY_NODES CODE OVER UNDER, TIN "none" without fb
set conversion_worst -Inf
set reset_worst -Inf
set range_errors 0
set numbered {}
foreach words $cases {
    set number [lindex $words 0]
    if {[llength $words] != 8} {
        logpoints::fail "$path:$number: a case with a missing edge or a short line: [lrange $words 1 end]"
    }
    set tin [lindex $words 1]
    if {$tin ne "none"} {
        set tin [logpoints::number $path $number $tin]
    }
    lassign [lmap value [lrange $words 2 end] {logpoints::number $path $number $value}] \
        conversion reset busy code over under
    if {$busy != 0} {
        logpoints::fail "$path:$number: [expr {int($busy)}] stage nodes still high at the next ref edge (Tin = $tin)"
    }
    if {$conversion <= 0 || $reset < $conversion} {
        logpoints::fail "$path:$number: conversion $conversion ns and reset $reset ns are out of order"
    }
    if {$code != round($code) || $code < 0 || $code > 15
            || ($over != 0 && $over != 1) || ($under != 0 && $under != 1)} {
        logpoints::fail "$path:$number: code $code, over $over, under $under do not read as a code"
    }
    set conversion_worst [expr {max($conversion_worst, $conversion)}]
    set reset_worst [expr {max($reset_worst, $reset)}]

    # beyond range: full scale with its flag; at zero: the centre codes
    if {$tin eq "none" || $tin >= 30} {
        if {$code != 15 || $over != 1} {
            incr range_errors
        }
    } elseif {$tin <= -30} {
        if {$code != 0 || $under != 1} {
            incr range_errors
        }
    } elseif {$tin == 0 && ($code < 7 || $code > 9)} {
        incr range_errors
    }
    if {$tin ne "none"} {
        lappend numbered [list $tin $code]
    }
}

# codes rise with Tin over the cases with an fb edge
set previous {}
foreach point [logpoints::sort_unique $numbered "timing_case Tin"] {
    set code [lindex $point 1]
    if {$previous ne {} && $code < $previous} {
        incr range_errors
    }
    set previous $code
}

logpoints::figure conversion_ns $conversion_worst
logpoints::figure reset_ns $reset_worst
logpoints::figure range_errors $range_errors
logpoints::figure valid_errors [logpoints::valid_errors $path]
