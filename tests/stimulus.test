# Bench source generator: edge times, sweeps and bad input
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root benches gen_stimulus.tcl]

proc generate {args} {
    global generator
    return [exec tclsh $generator {*}$args]
}

# 50 % point of the rising edge that follows the given time on one source
proc rising_midpoint {text source after_ps} {
    set points {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "v$source *" $line]} { set inside 1; continue }
        if {$inside && [regexp {^\+ \)} $line]} { break }
        if {$inside && [regexp {^\+ (\S+) (\S+)} $line -> t v]} {
            lappend points [string trimright $t p] $v
        }
    }
    foreach {t0 v0 t1 v1} [lrange $points 0 end] {}
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i $i+3] t0 v0 t1 v1
        if {$v0 eq "0" && $v1 eq "{vdd}" && $t0 > $after_ps} {
            return [expr {($t0 + $t1) / 2.0}]
        }
    }
    return none
}

test stimulus-1 {fb follows ref by Tin, positive and negative} -body {
    set text [generate t 2.0 7.5 -3.25]
    list [rising_midpoint $text ref 4000] [rising_midpoint $text fb 4000] \
         [rising_midpoint $text ref 8000] [rising_midpoint $text fb 8000]
} -result {5000.0 5007.5 9000.0 8996.75}

test stimulus-2 {a sweep expands to every step, with three extra cycles} -body {
    set text [generate t 2.0 -1:0.5:1]
    regexp {\* (\d+) cycles} $text -> cycles
    list $cycles [rising_midpoint $text fb 12000]
} -result {8 13000.0}

test stimulus-3 {none leaves fb low in its cycle} -body {
    set text [generate t 2.0 none]
    rising_midpoint $text fb 4000
} -result {9000.0}

test stimulus-4 {rst_n rises at the release time} -body {
    rising_midpoint [generate t 3.5 0] rstn -1
} -result {3500.0}

test stimulus-5 {a garbled Tin fails} -body {
    generate t 2.0 1.5ps
} -returnCodes error -match glob -result {*bad Tin*}

test stimulus-6 {too few arguments fail} -body {
    generate t 2.0
} -returnCodes error -match glob -result {*usage*}

cleanupTests
