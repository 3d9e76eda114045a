#!/usr/bin/env tclsh
# Writes the PWL sources of one bench: clk, ref, fb, rst_n and a breakpoint source.
#
#   tclsh benches/gen_stimulus.tcl NAME RELEASE_NS TIN_PS... > benches/stimulus/NAME.spice
#
# A Tin argument FROM:STEP:TO (ps) stands for a sweep.
#
# Cycle k has its clk and ref rising at 1 ns + 4 ns k and fb rising Tin(k) later.
# Cycle 0 holds rst_n low until RELEASE_NS; the listed Tin values go to cycles
# 1, 2 and on, and two more cycles at Tin = 0 follow to carry the last code out.
# "none" as a Tin leaves fb low for that cycle.

set period 4.0e-9
set first  1.0e-9
set ramp   62.5e-12    ;# 0 to 100 %, so 50 ps from 10 to 90 %
set step_fine 0.5e-12
set window_before 40e-12
set window_after  60e-12

proc fmt {t} { return [format %.4fp [expr {$t * 1e12}]] }

proc edge_points {time rising} {
    global ramp
    set lo [expr {$time - $ramp / 2}]
    set hi [expr {$time + $ramp / 2}]
    if {$rising} {
        return [list [fmt $lo] 0 [fmt $hi] {{vdd}}]
    }
    return [list [fmt $lo] {{vdd}} [fmt $hi] 0]
}

proc pwl_source {name node points} {
    set lines [list "v$name $node 0 pwl("]
    foreach {t v} $points {
        lappend lines "+ $t $v"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

if {[llength $argv] < 3} {
    puts stderr "usage: gen_stimulus.tcl NAME RELEASE_NS TIN_PS..."
    exit 2
}
lassign $argv bench release_ns

# FROM:STEP:TO stands for an arithmetic sweep
set listed {}
foreach arg [lrange $argv 2 end] {
    if {[regexp {^(-?[0-9.]+):([0-9.]+):(-?[0-9.]+)$} $arg -> from step to]} {
        set count [expr {round(($to - $from) / $step)}]
        for {set i 0} {$i <= $count} {incr i} {
            lappend listed [format %g [expr {$from + $i * $step}]]
        }
    } else {
        lappend listed $arg
    }
}
set tins [concat 0 $listed 0 0]
foreach tin $tins {
    if {$tin ne "none" && ![string is double -strict $tin]} {
        puts stderr "gen_stimulus: bad Tin '$tin'"
        exit 2
    }
}
set cycles [llength $tins]
set stop [expr {$first + $cycles * $period}]

# clk and ref
set clk [list 0 0]
foreach k [lsearch -all $tins *] {
    set rise [expr {$first + $k * $period}]
    lappend clk {*}[edge_points $rise 1] {*}[edge_points [expr {$rise + $period / 2}] 0]
}

# fb follows ref by Tin
set fb [list 0 0]
set k 0
foreach tin $tins {
    if {$tin ne "none"} {
        set rise [expr {$first + $k * $period + $tin * 1e-12}]
        lappend fb {*}[edge_points $rise 1] {*}[edge_points [expr {$rise + $period / 2}] 0]
    }
    incr k
}

set rstn [list 0 0 {*}[edge_points [expr {$release_ns * 1e-9}] 1]]

# Breakpoints every 0.5 ps around each input edge pair, repeated every period,
# so the input timing is resolved without a fine step everywhere.
set brk [list 0 0]
set t [expr {$first - $window_before}]
set level 0
while {$t <= $first + $window_after} {
    lappend brk [fmt $t] [expr {$level ? 0.1 : 0}]
    set level [expr {!$level}]
    set t [expr {$t + $step_fine}]
}
lappend brk [fmt $period] 0

puts "* Bench sources for $bench, written by benches/gen_stimulus.tcl (do not edit):"
puts "*   tclsh benches/gen_stimulus.tcl $argv"
puts "* $cycles cycles, stop at [fmt $stop]"
puts [pwl_source clk clk_src $clk]
puts [pwl_source ref ref_src $clk]
puts [pwl_source fb fb_src $fb]
puts [pwl_source rstn rstn_src $rstn]
puts "[pwl_source brk brk $brk] r=0"
puts "rbrk brk 0 1k"
