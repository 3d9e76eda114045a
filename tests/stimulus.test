# Bench source generator: edge times, sweeps, reset sources, breakpoints and bad input
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root benches gen_stimulus.tcl]

proc generate {args} {
    global generator
    return [exec tclsh $generator {*}$args]
}

# time and level pairs of one source, times in ps
proc source_points {text source} {
    set points {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "v$source *" $line]} { set inside 1; continue }
        if {$inside && [regexp {^\+ \)} $line]} { break }
        if {$inside && [regexp {^\+ (\S+) (\S+)$} $line -> t v]} {
            lappend points [string trimright $t p] $v
        }
    }
    return $points
}

# 50 % point of the first edge of one direction after the given time
proc midpoint {text source after_ps {rising 1}} {
    set points [source_points $text $source]
    set from [expr {$rising ? "0" : "{vdd}"}]
    set to [expr {$rising ? "{vdd}" : "0"}]
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i $i+3] t0 v0 t1 v1
        if {$v0 eq $from && $v1 eq $to && $t0 > $after_ps} {
            return [expr {($t0 + $t1) / 2.0}]
        }
    }
    return none
}

test stimulus-tin {fb follows ref by Tin, positive and negative} -body {
    set text [generate t -release 2.0 7.5 -3.25]
    list [midpoint $text ref 4000] [midpoint $text fb 4000] \
         [midpoint $text ref 8000] [midpoint $text fb 8000]
} -result {5000.0 5007.5 9000.0 8996.75}

test stimulus-sweep {a sweep expands to every step, with one cycle before and two after} -body {
    set text [generate t -release 2.0 -1:0.5:1]
    regexp {\* (\d+) cycles} $text -> cycles
    list $cycles [midpoint $text fb 12000]
} -result {8 13000.0}

test stimulus-warmup-trail {warmup and trail set the cycles around the list} -body {
    set text [generate t -release 2.0 -warmup 2 -trail 0 5]
    regexp {\* (\d+) cycles} $text -> cycles
    list $cycles [midpoint $text fb 8000]
} -result {3 9005.0}

test stimulus-none {none leaves fb low in its cycle} -body {
    midpoint [generate t -release 2.0 none] fb 4000
} -result {9000.0}

test stimulus-release {rst_n rises at the release time} -body {
    midpoint [generate t -release 3.5 0] rstn -1
} -result {3500.0}

test stimulus-pulses {rst_n falls and rises again for each pulse} -body {
    set text [generate t -release 3.5 -pulse 47.5:50 -pulse 67.1:68.8 -trail 20 0]
    list [midpoint $text rstn 4000 0] [midpoint $text rstn 4000] \
         [midpoint $text rstn 50000 0] [midpoint $text rstn 50000]
} -result {47500.0 50000.0 67100.0 68800.0}

test stimulus-pulse-order {an rst_n pulse before the release fails} -body {
    generate t -release 3.5 -pulse 1:2 0
} -returnCodes error -match glob -result {*must follow*}

test stimulus-amplifier {the amplifier sources: rst held, then pulsed after every ref edge} -body {
    set text [generate t -rst 2.5:150 -trail 0 1]
    list [string match "*vclk*" $text] [string match "*vrstn*" $text] \
         [midpoint $text rst -1 0] [midpoint $text rst 0] [midpoint $text rst 3600 0] \
         [midpoint $text rst 4000] [midpoint $text rst 7600 0]
} -result {0 0 500.0 3500.0 3650.0 7500.0 7650.0}

test stimulus-parameter {a named Tin puts the parameter in the fb edge times} -body {
    set text [generate t -rst 2.5:150 -warmup 0 -trail 0 tin]
    regexp -all -line -inline {^\+ \{\(\S+ \+ tin\) \* 1e-12\} \S+$} $text
} -result {{+ {(968.7500 + tin) * 1e-12} 0} {+ {(1031.2500 + tin) * 1e-12} {vdd}} {+ {(2968.7500 + tin) * 1e-12} {vdd}} {+ {(3031.2500 + tin) * 1e-12} 0}}

test stimulus-breakpoints {breakpoints cover each input edge at the fine step, and nothing between} -body {
    set points [source_points [generate t -release 2.0 -warmup 0 -trail 0 -fine 2 20] brk]
    set times [lmap {t v} [lrange $points 2 end] {set t}]
    set gaps {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        lappend gaps [format %.1f [expr {$t1 - $t0}]]
    }
    list [lindex $times 0] [lindex $times end] [lsort -unique $gaps]
} -result {958.7500 1060.7500 2.0}

test stimulus-breakpoints-apart {edges far apart get separate windows} -body {
    set points [source_points [generate t -release 2.0 -warmup 0 -trail 0 -fine 2 none 200] brk]
    set times [lmap {t v} [lrange $points 2 end] {set t}]
    set gaps {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        if {$t1 - $t0 > 2.5} {
            lappend gaps $t0 $t1
        }
    }
    set gaps
} -result {1040.7500 4958.7500 5040.7500 5158.7500}

test stimulus-busy {a busy window adds its own breakpoints after each ref edge} -body {
    set points [source_points [generate t -release 2.0 -warmup 0 -trail 0 -busy 500:520:10 0] brk]
    lmap {t v} [lrange $points 2 end] {expr {$t > 1100 ? $t : [continue]}}
} -result {1500.0 1510.0 1520.0}

test stimulus-random {a random list is the same for one seed, distinct, and within its span} -body {
    set first [generate t -release 2.0 -random 40:17:10]
    set again [generate t -release 2.0 -random 40:17:10]
    set other [generate t -release 2.0 -random 40:18:10]
    regexp -line {^\* random Tin \(ps\): (.*)$} $first -> tins
    regexp {\* (\d+) cycles} $first -> cycles
    set inside [lmap tin $tins {expr {abs($tin) <= 10}}]
    set fb [expr {[midpoint $first fb 4000] - 5000}]
    list $cycles [llength [lsort -unique -real $tins]] [lsort -unique $inside] \
        [expr {$first eq $again}] [expr {$first eq $other}] [expr {abs($fb - [lindex $tins 0]) < 1e-6}]
} -result {43 40 1 1 0 1}

test stimulus-clocks {clock cycles at the end carry clk alone} -body {
    set text [generate t -release 2.0 -trail 0 -clocks 2 5]
    regexp {\* (\d+) cycles} $text -> cycles
    list $cycles [midpoint $text clk 8000] [midpoint $text clk 12000] [midpoint $text ref 4000] \
        [midpoint $text ref 8000] [midpoint $text fb 8000]
} -result {4 9000.0 13000.0 5000.0 none none}

test stimulus-clocks-amplifier {clock cycles without the converter's clk fail} -body {
    generate t -rst 2.5:150 -clocks 2 0
} -returnCodes error -match glob -result {*need the converter*}

test stimulus-bad-random {a garbled random list fails} -body {
    generate t -release 2.0 -random 24:x:10
} -returnCodes error -match glob -result {*bad random*}

test stimulus-bad-tin {a garbled Tin fails} -body {
    generate t -release 2.0 1.5ps
} -returnCodes error -match glob -result {*bad Tin*}

test stimulus-both-modes {converter and amplifier sources together fail} -body {
    generate t -release 2.0 -rst 2.5:150 0
} -returnCodes error -match glob -result {*either*}

test stimulus-no-mode {neither a release nor an rst pulse fails} -body {
    generate t 0
} -returnCodes error -match glob -result {*either*}

test stimulus-usage {too few arguments fail} -body {
    generate t -release 2.0
} -returnCodes error -match glob -result {*usage*}

cleanupTests
