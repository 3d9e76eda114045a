# scripts/model_quantizer.tcl, without ngspice

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model_quantizer]
source [file join $root scripts model_quantizer.tcl]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Step functions, one line a bit: the bit, its level below the first step, then the steps in ps.
proc read_steps {name} {
    set steps [dict create]
    foreach line [split [read_case $name] \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        dict set steps [lindex $line 0] [lrange $line 1 end]
    }
    return $steps
}

proc level {steps bit tq} {
    set toggles [lassign [dict get $steps $bit] value]
    foreach toggle $toggles {
        if {$tq >= $toggle} {
            set value [expr {1 - $value}]
        }
    }
    return $value
}

# Stands in for ngspice. Latency is 300 ps, or 300 ps plus latency_peak within 1 ps of
# latency_near, no output moves at exactly Tq = 0, and a bit resolves late within 0.1 ps of
# its step.
set runs {}
set latency_near {}
set latency_peak 0.0
proc fake_simulate {steps name tqs} {
    lappend ::runs [list $name $tqs]
    set observations {}
    foreach tq $tqs {
        set read {}
        for {set bit 1} {$bit <= 15} {incr bit} {
            lappend read [level $steps $bit $tq]
        }
        set latency 300.0
        if {$::latency_near ne {} && abs($tq - $::latency_near) < 1.0} {
            set latency [expr {300.0 + $::latency_peak}]
        }
        if {$tq == 0} {
            set latency {}
        }
        set late 0
        dict for {bit toggles} $steps {
            foreach toggle [lrange $toggles 1 end] {
                if {abs($tq - $toggle) < 0.1} {
                    incr late
                }
            }
        }
        lappend observations [list $tq $tq $read $latency $late]
    }
    return $observations
}

proc search_case {name {latency_near {}} {latency_peak 0.0}} {
    set ::runs {}
    set ::latency_near $latency_near
    set ::latency_peak $latency_peak
    return [quantizer::search [list fake_simulate [read_steps $name]]]
}

proc errors {thresholds steps} {
    set result {}
    set bit 0
    foreach threshold $thresholds {
        incr bit
        lappend result [expr {abs($threshold - [lindex [dict get $steps $bit] 1]) <= 0.25}]
    }
    return $result
}

# Times (ps) at which a source of the stimulus crosses half vdd, falling first
proc crossings {text name} {
    set points {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "$name *" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\+ ([-0-9.e]+)p? (\S+)$} $line -> time level]} {
            lappend points [list $time [expr {$level eq "0" ? 0 : 1}]]
        } elseif {$inside} {
            break
        }
    }
    set result {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[lindex $a 1] != [lindex $b 1]} {
            lappend result [expr {([lindex $a 0] + [lindex $b 0]) / 2.0}]
        }
    }
    return $result
}

# deck output of a run at typical, the warm-up conversion and Tq = -100, 19 and 150 ps
set run_tqs {-100 19 150}

proc parse_case {name} {
    quantizer::parse [read_case $name] 4
}

proc observe_case {name} {
    quantizer::observe [parse_case $name] $::run_tqs
}

test parse-good {times, counts and bits of every conversion} -body {
    set conversions [parse_case run_good.log]
    list [llength $conversions] [lrange [lindex $conversions 1] 0 7] \
        [join [lindex $conversions 2 8] {}] [join [lindex $conversions 3 8] {}]
} -result {4 {-99.835 481.078 381.243 709.773 1532.03 826.444 5 0} 111111110000000 111111111111000}

test observe-good {Tq from the stimulus, latency from the later of a2 and b2} -body {
    lmap observation [observe_case run_good.log] {
        lassign $observation nominal measured read latency late
        list $nominal $measured [format %.3f $latency] $late
    }
} -result {{-100 -99.835 345.366 0} {19 18.97 325.002 0} {150 149.983 327.532 0}}

test parse-missing {a conversion without its line fails} -body {
    list [catch {parse_case run_missing.log} message] $message
} -result {1 {conversion 2 missing from the deck output}}

test parse-garbled {a field that is not a number fails} -body {
    list [catch {parse_case run_garbled.log} message] [string match "not a number '-nan'*" $message]
} -result {1 1}

test parse-short {a line short of a bit fails} -body {
    list [catch {parse_case run_short.log} message] [string match "expected 24 fields after quantizer_conversion*" $message]
} -result {1 1}

test parse-double {a second sample pulse in one cycle fails} -body {
    list [catch {parse_case run_double.log} message] $message
} -result {1 {conversion 1: 2 rising edges of sample in its cycle, 1 expected}}

test parse-level {a bit beyond the rails fails} -body {
    list [catch {parse_case run_level.log} message] $message
} -result {1 {conversion 2: therm4 at 1.500 of vdd}}

test parse-count {a run with fewer conversions than asked fails} -body {
    list [catch {quantizer::parse [read_case run_good.log] 5} message] $message
} -result {1 {conversion 4 missing from the deck output}}

test observe-swapped {a2 and b2 swapped against the stimulus fail} -body {
    list [catch {observe_case run_swapped.log} message] $message
} -result {1 {Tq measured 99.835 ps at a stimulus of -100 ps}}

test observe-unmoved {bits that changed without moving fail} -body {
    list [catch {observe_case run_unmoved.log} message] $message
} -result {1 {3 bits changed at Tq = 19 ps, but only 0 moved and 0 resolved late}}

test observe-warmup {a warm-up conversion that does not read all zeros fails} -body {
    set conversions [parse_case run_good.log]
    list [catch {quantizer::observe [lrange $conversions 1 end] {19 150}} message] $message
} -result {1 {warm-up conversion read 111110000000000, all zeros expected}}

# stimulus

test stimulus-sign {b2 follows a2 by Tq, in both signs} -body {
    set text [quantizer::stimulus {100 -40}]
    set a2 [crossings $text va2]
    set b2 [crossings $text vb2]
    list [expr {[lindex $b2 0] - [lindex $a2 0]}] [expr {[lindex $b2 2] - [lindex $a2 2]}]
} -result {100.0 -40.0}

test stimulus-rst {rst rises 1.5 ns after the later edge and a2 and b2 fall 30 ps into it} -body {
    set text [quantizer::stimulus {100 -40}]
    set a2 [crossings $text va2]
    set b2 [crossings $text vb2]
    set rst [crossings $text vrst]
    list [expr {[lindex $rst 1] - [lindex $b2 0]}] [expr {[lindex $rst 3] - [lindex $a2 2]}] \
        [expr {[lindex $a2 1] - [lindex $rst 1]}] [expr {[lindex $b2 3] - [lindex $rst 3]}] \
        [expr {[lindex $rst 2] - [lindex $rst 1]}]
} -result {1500.0 1500.0 30.0 30.0 200.0}

test stimulus-cycles {one cycle a conversion, rst released before the first} -body {
    set text [quantizer::stimulus {-300 0 300}]
    regexp -line {^\.csparam conversions = (\d+)$} $text -> count
    regexp -line {^\.csparam stop = (\S+)$} $text -> stop
    list $count $stop [lindex [crossings $text vrst] 0] [expr {[lindex [crossings $text va2] 2] - 500 - 3100}]
} -result {3 9.8e-09 250.0 400.0}

test stimulus-limit {a Tq beyond the cycle fails} -body {
    list [catch {quantizer::stimulus {0 750}} message] $message
} -result {1 {Tq '750' is not a number within +-700.0 ps}}

# search

test search-typical {every threshold within a quarter ps, as the midpoint of a 0.5 ps bracket} -body {
    set result [search_case steps_typical.txt]
    errors [dict get $result thresholds] [read_steps steps_typical.txt]
} -result [lrepeat 15 1]

test search-order {therm1 comes first, the values keep their sign} -body {
    set thresholds [dict get [search_case steps_typical.txt] thresholds]
    lmap bit {0 8 14} {expr {round([lindex $thresholds $bit] / 10.0)}}
} -result {-29 2 25}

test search-shared {steps sharing a coarse interval, and one on a grid point} -body {
    set result [search_case steps_fast.txt]
    errors [dict get $result thresholds] [read_steps steps_fast.txt]
} -result [lrepeat 15 1]

test search-runs {a coarse sweep, then ascending rounds of at most one Tq for each threshold} -body {
    search_case steps_typical.txt
    set problems {}
    foreach run $::runs {
        lassign $run name tqs
        if {$tqs ne [lsort -real $tqs] || [llength $tqs] != [llength [lsort -unique -real $tqs]]} {
            lappend problems "$name not ascending"
        }
        if {$name ne "coarse" && [llength $tqs] > 15} {
            lappend problems "$name has [llength $tqs] conversions"
        }
    }
    list [lindex $::runs 0 0] [llength [lindex $::runs 0 1]] [llength $::runs] $problems
} -result {coarse 21 8 {}}

test search-latency-round {the worst latency comes from the first round, 11 ps from therm9's step} -body {
    dict get [search_case steps_typical.txt 30.0 40.0] delay_ps
} -result 340.0

test search-latency-coarse {the worst latency comes from the first coarse point} -body {
    dict get [search_case steps_typical.txt -600.0 25.0] delay_ps
} -result 325.0

test search-latency-aperture {a slow conversion within a quarter tap of a step is left out} -body {
    dict get [search_case steps_typical.txt 19.04 400.0] delay_ps
} -result 300.0

test search-latency-cut {a latency that reaches the hold point before rst fails} -body {
    list [catch {search_case steps_typical.txt 30.0 960.0} message] $message
} -result {1 {latency 1260.0 ps is within 150.0 ps of the hold point before rst}}

test search-late {conversions with a bit that resolved late are counted} -body {
    set result [search_case steps_typical.txt]
    set late 0
    foreach run $::runs {
        foreach tq [lindex $run 1] {
            dict for {bit toggles} [read_steps steps_typical.txt] {
                if {abs($tq - [lindex $toggles 1]) < 0.1} {
                    incr late
                    break
                }
            }
        }
    }
    list [dict get $result late_conversions] $late
} -result {6 6}

test search-twice {a bit that drops back to 0 in the coarse sweep fails} -body {
    list [catch {search_case steps_twice.txt} message] $message
} -result {1 {therm6 reads 0 at Tq = 0.0 ps and 1 at -60.0 ps}}

test search-glitch {a bit that drops back to 0 between coarse points fails in a round} -body {
    list [catch {search_case steps_glitch.txt} message] [string match "therm6 reads 0 at Tq = *" $message] \
        [lindex $::runs end 0]
} -result {1 1 round3}

test search-backwards {a bit that falls as Tq rises fails} -body {
    list [catch {search_case steps_backwards.txt} message] [string match "therm11 reads *" $message]
} -result {1 1}

test search-beyond {a step above the coarse sweep is not bracketed} -body {
    list [catch {search_case steps_beyond.txt} message] $message
} -result {1 {therm15 is not bracketed by the coarse sweep (0 throughout)}}

test search-below {a step below the coarse sweep is not bracketed} -body {
    list [catch {search_case steps_below.txt} message] $message
} -result {1 {therm1 is not bracketed by the coarse sweep (1 throughout)}}

test search-no-latency {no output moving anywhere fails} -body {
    proc still {name tqs} {
        lmap observation [fake_simulate [read_steps steps_typical.txt] $name $tqs] {
            lreplace $observation 3 3 {}
        }
    }
    list [catch {quantizer::search still} message] $message
} -result {1 {no conversion outside the aperture moved an output, so no latency}}

test chunks-even {fifteen probes in three runs of five, in order} -body {
    quantizer::chunks {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 3
} -result {{1 2 3 4 5} {6 7 8 9 10} {11 12 13 14 15}}

test chunks-uneven {seven probes in three runs, none empty, nothing lost} -body {
    quantizer::chunks {-3 -2 -1 0 1 2 3} 3
} -result {{-3 -2} {-1 0} {1 2 3}}

test chunks-few {two probes give two runs, not three} -body {
    quantizer::chunks {-1.5 2.5} 3
} -result {-1.5 2.5}

test chunks-none {no runs at all fails} -body {
    list [catch {quantizer::chunks {1 2} 0} message] $message
} -result {1 {cannot cut Tq into 0 runs}}

cleanupTests
