# Worst conversion and reset time, range cases and valid around reset, from tdc_timing,
# and the time of each block of every case for the design notes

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
        logpoints::fail "$path:$number: [expr {int($busy)}] nodes away from idle at the next ref edge (Tin = $tin)"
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

# Nodes away from idle at the next ref edge, each named by the deck
foreach words [logpoints::read_words $path busy_node] {
    logpoints::fail "$path:[lindex $words 0]: not at idle at the next ref edge: [lrange $words 1 end]"
}

# timing_blocks TIN PAIR STAGE1 STAGE2 SAMPLE RST_RISE RST_FALL IDLE NODE, in ns from the
# later input edge, one line for each case: the later output of the input pair, of stage 1
# and of stage 2, sample, rst rising and falling, and the last node back at idle, with its
# name. The sample and idle times are those of the case line, and every edge comes before
# the last one.
set blocks {}
foreach words [logpoints::read_words $path timing_blocks] {
    set number [lindex $words 0]
    if {[llength $words] != 10} {
        logpoints::fail "$path:$number: a block line with a missing edge or a short line: [lrange $words 1 end]"
    }
    set tin [lindex $words 1]
    if {$tin ne "none"} {
        set tin [logpoints::number $path $number $tin]
    }
    set times [lmap value [lrange $words 2 end-1] {logpoints::number $path $number $value}]
    lassign $times pair stage1 stage2 sample rst_rise rst_fall idle
    foreach value [lrange $times 0 end-1] {
        if {$value <= 0 || $value > $idle} {
            logpoints::fail "$path:$number: a block time outside 0 to the idle time: [lrange $words 1 end]"
        }
    }
    if {!($rst_rise >= $sample && $rst_fall > $rst_rise && $idle >= $rst_fall)} {
        logpoints::fail "$path:$number: sample, rst and idle times are out of order: [lrange $words 1 end]"
    }
    if {[dict exists $blocks $tin]} {
        logpoints::fail "$path:$number: a second block line for Tin = $tin"
    }
    dict set blocks $tin [list {*}$times [lindex $words end]]
}
foreach words $cases {
    set tin [lindex $words 1]
    if {$tin ne "none"} {
        set tin [expr {double($tin)}]
    }
    if {![dict exists $blocks $tin]} {
        logpoints::fail "$path: no block line for Tin = $tin"
    }
    lassign [dict get $blocks $tin] pair stage1 stage2 sample rst_rise rst_fall idle node
    if {abs($sample - [lindex $words 2]) > 1e-4 || abs($idle - [lindex $words 3]) > 1e-4} {
        logpoints::fail "$path: the block line of Tin = $tin does not match its case line"
    }
}
if {[dict size $blocks] != [llength $cases]} {
    logpoints::fail "$path: [dict size $blocks] block lines for [llength $cases] cases"
}
puts "blocks, ns from the later input edge: Tin, input pair, stage 1, stage 2, sample, rst rising, rst falling, idle, last node"
dict for {tin times} $blocks {
    puts [format "blocks %5s %s %s" [expr {$tin eq "none" ? "none" : [format %g $tin]}] \
        [join [lmap value [lrange $times 0 end-1] {format %6.3f $value}] " "] [lindex $times end]]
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
