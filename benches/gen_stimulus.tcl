#!/usr/bin/env tclsh
# Bench sources for one deck, written to stdout

proc usage {} {
    puts stderr "usage: gen_stimulus.tcl NAME (-release NS \[-pulse FROM_NS:TO_NS\]... | -rst DELAY_NS:WIDTH_PS)"
    puts stderr "       \[-warmup N\] \[-trail N\] \[-fine PS\] \[-busy FROM_PS:TO_PS:STEP_PS\] \[-random COUNT:SEED:SPAN_PS\] \[-clocks N\] TIN_PS..."
    exit 2
}

proc fail {message} {
    puts stderr "gen_stimulus: $message"
    exit 2
}

set period 4.0e-9
set first  1.0e-9
set ramp   62.5e-12    ;# 0 to 100 %, so 50 ps from 10 to 90 %
set margin 10e-12
set span   15e-12      ;# fb edge range when Tin is a parameter

proc fmt {t} { return [format %.4fp [expr {$t * 1e12}]] }

proc number {value what} {
    if {![string is double -strict $value]} {
        fail "bad $what '$value'"
    }
    return $value
}

# options
if {[llength $argv] < 2} {
    usage
}
set bench [lindex $argv 0]
set release {}
set pulses {}
set rst {}
set warmup 1
set trail 2
set fine 2
set busy {}
set random {}
set clocks 0
set arguments [lrange $argv 1 end]
while {[regexp {^-[a-z]+$} [lindex $arguments 0]]} {
    set arguments [lassign $arguments option value]
    if {$value eq {}} {
        usage
    }
    switch -- $option {
        -release { set release [expr {[number $value "release time"] * 1e-9}] }
        -pulse {
            if {![regexp {^([0-9.]+):([0-9.]+)$} $value -> from to] || $to <= $from} {
                fail "bad rst_n pulse '$value'"
            }
            lappend pulses [expr {$from * 1e-9}] [expr {$to * 1e-9}]
        }
        -rst {
            if {![regexp {^([0-9.]+):([0-9.]+)$} $value -> delay width]} {
                fail "bad rst pulse '$value'"
            }
            set rst [list [expr {$delay * 1e-9}] [expr {$width * 1e-12}]]
        }
        -warmup { set warmup [number $value "warmup count"] }
        -trail { set trail [number $value "trail count"] }
        -fine { set fine [number $value "breakpoint step"] }
        -clocks { set clocks [number $value "clock cycle count"] }
        -busy {
            if {![regexp {^([0-9.]+):([0-9.]+):([0-9.]+)$} $value -> from to step] || $to <= $from || $step <= 0} {
                fail "bad busy window '$value'"
            }
            set busy [list [expr {$from * 1e-12}] [expr {$to * 1e-12}] [expr {$step * 1e-12}]]
        }
        -random {
            if {![regexp {^([0-9]+):([0-9]+):([0-9.]+)$} $value -> count seed span] || $count == 0 || $span <= 0} {
                fail "bad random list '$value'"
            }
            set random [list $count $seed $span]
        }
        default { usage }
    }
}
if {($release eq {}) == ($rst eq {})} {
    fail "give either -release (converter) or -rst (amplifier)"
}
if {$rst ne {} && ($pulses ne {} || $clocks > 0)} {
    fail "-pulse and -clocks need the converter's rst_n and clk"
}
if {[llength $arguments] == 0 && $random eq {}} {
    usage
}

# FROM:STEP:TO stands for an arithmetic sweep, a name for a deck parameter in ps
set listed {}
foreach arg $arguments {
    if {[regexp {^(-?[0-9.]+):([0-9.]+):(-?[0-9.]+)$} $arg -> from step to]} {
        set count [expr {round(($to - $from) / $step)}]
        for {set i 0} {$i <= $count} {incr i} {
            lappend listed [format %g [expr {$from + $i * $step}]]
        }
    } elseif {$arg eq "none" || [string is double -strict $arg] || [regexp {^[a-z_]\w*$} $arg]} {
        lappend listed $arg
    } else {
        fail "bad Tin '$arg'"
    }
}
# Random Tin after the listed ones: uniform within +-SPAN, 0.01 ps apart at least, so
# that every conversion can be named by its Tin. Tcl's own generator keeps the list the
# same on every machine for one seed.
if {$random ne {}} {
    lassign $random count seed span
    expr {srand($seed)}
    set drawn {}
    while {[llength $drawn] < $count} {
        set tin [format %.2f [expr {(2 * rand() - 1) * $span}]]
        if {$tin == 0} {
            set tin 0.00
        }
        if {[lsearch -real $drawn $tin] < 0} {
            lappend drawn $tin
        }
    }
    lappend listed {*}$drawn
}
set tins [concat [lrepeat $warmup 0] $listed [lrepeat $trail 0] [lrepeat $clocks clock]]
set cycles [llength $tins]
set stop [expr {$first + $cycles * $period}]

# one edge: time points (a number, or an expression of a parameter) and levels
proc edge_points {time rising {parameter {}}} {
    global ramp
    set points {}
    foreach offset [list [expr {-$ramp / 2}] [expr {$ramp / 2}]] {
        set at [expr {$time + $offset}]
        if {$parameter eq {}} {
            lappend points [fmt $at]
        } else {
            lappend points [format "{(%.4f + %s) * 1e-12}" [expr {$at * 1e12}] $parameter]
        }
    }
    if {$rising} {
        return [list [lindex $points 0] 0 [lindex $points 1] {{vdd}}]
    }
    return [list [lindex $points 0] {{vdd}} [lindex $points 1] 0]
}

proc pwl_source {name node points} {
    set lines [list "v$name $node 0 pwl("]
    foreach {t v} $points {
        lappend lines "+ $t $v"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# clk and ref rise at the start of every cycle, fb Tin later; all stay high half a period.
# A clock cycle at the end has clk alone, so the encoder reads out the last conversions
# while the analog part stays idle.
set clk [list 0 0]
set ref [list 0 0]
set fb [list 0 0]
set windows {}
set k 0
foreach tin $tins {
    set rise [expr {$first + $k * $period}]
    set fall [expr {$rise + $period / 2}]
    lappend clk {*}[edge_points $rise 1] {*}[edge_points $fall 0]
    if {$tin eq "clock"} {
        incr k
        continue
    }
    lappend ref {*}[edge_points $rise 1] {*}[edge_points $fall 0]
    lappend windows [list [expr {$rise - $ramp / 2 - $margin}] [expr {$rise + $ramp / 2 + $margin}]]
    if {[string is double -strict $tin]} {
        set delay [expr {$tin * 1e-12}]
        lappend fb {*}[edge_points [expr {$rise + $delay}] 1] {*}[edge_points [expr {$fall + $delay}] 0]
        lappend windows [list [expr {$rise + $delay - $ramp / 2 - $margin}] [expr {$rise + $delay + $ramp / 2 + $margin}]]
    } elseif {$tin ne "none"} {
        lappend fb {*}[edge_points $rise 1 $tin] {*}[edge_points $fall 0 $tin]
        lappend windows [list [expr {$rise - $span - $ramp / 2 - $margin}] [expr {$rise + $span + $ramp / 2 + $margin}]]
    }
    incr k
}

# Breakpoints every fine step around each input edge, and optionally a coarser train while
# the stages decide, so the maximum step can stay large where nothing switches.
set windows [lsort -real -index 0 $windows]
set merged {}
foreach window $windows {
    lassign $window from to
    if {[llength $merged] && $from <= [lindex $merged end 1]} {
        lset merged end 1 [expr {max([lindex $merged end 1], $to)}]
    } else {
        lappend merged [list $from $to]
    }
}
set times {}
set fine_step [expr {$fine * 1e-12}]
for {set k 0} {$k < $cycles} {incr k} {
    set rise [expr {$first + $k * $period}]
    if {$busy ne {}} {
        lassign $busy from to step
        for {set t [expr {$rise + $from}]} {$t <= $rise + $to + 1e-15} {set t [expr {$t + $step}]} {
            lappend times $t
        }
    }
}
foreach window $merged {
    lassign $window from to
    for {set t $from} {$t <= $to + 1e-15} {set t [expr {$t + $fine_step}]} {
        lappend times $t
    }
}
set brk [list 0 0]
set level 0
set last 0.0
foreach t [lsort -real -unique $times] {
    if {$t - $last < 0.05e-12} {
        continue
    }
    set level [expr {!$level}]
    lappend brk [fmt $t] [expr {$level ? 0.1 : 0}]
    set last $t
}

puts "* Bench sources for $bench, written by benches/gen_stimulus.tcl (do not edit):"
puts "*   tclsh benches/gen_stimulus.tcl $argv"
puts "* $cycles cycles, stop at [fmt $stop]"
if {$random ne {}} {
    puts "* random Tin (ps): [lrange $listed end-[expr {[lindex $random 0] - 1}] end]"
}
if {$rst eq {}} {
    # rst_n low from the start, then any further low pulses
    set rstn [list 0 0 {*}[edge_points $release 1]]
    set last_rise $release
    foreach {from to} $pulses {
        if {$from <= $last_rise + $ramp} {
            fail "rst_n pulses must follow the release and each other"
        }
        lappend rstn {*}[edge_points $from 0] {*}[edge_points $to 1]
        set last_rise $to
    }
    puts [pwl_source clk clk_src $clk]
    puts [pwl_source ref ref_src $ref]
    puts [pwl_source fb fb_src $fb]
    puts [pwl_source rstn rstn_src $rstn]
} else {
    # rst held from the start, then one pulse after every ref edge
    lassign $rst delay width
    set pulse [list 0 {{vdd}} {*}[edge_points [expr {$first / 2}] 0]]
    for {set k 0} {$k < $cycles} {incr k} {
        set start [expr {$first + $k * $period + $delay}]
        lappend pulse {*}[edge_points $start 1] {*}[edge_points [expr {$start + $width}] 0]
    }
    puts [pwl_source ref ref_src $ref]
    puts [pwl_source fb fb_src $fb]
    puts [pwl_source rst rst_src $pulse]
}
puts [pwl_source brk brk $brk]
puts "rbrk brk 0 1k"
