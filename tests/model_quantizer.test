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

# Tap and clock edges after the earlier input, as a delay line with clocks 200 ps after
# their input and a setup offset of 11 ps on line_p and -1 ps on line_n would give, each
# tap 1.5 ps off that line by turns, so that the prediction is close but not exact. Only
# the edges at +-600 ps are used. With edge_steps set, the edges follow those steps instead
# of the bits'.
set edge_steps {}
proc fake_edges {steps tq} {
    if {$::edge_steps ne {}} {
        set steps $::edge_steps
    }
    set clock 200.0
    set rp {}
    set rn {}
    foreach k {1 2 3 4 5 6 7} {
        set step [lindex [dict get $steps [expr {8 + $k}]] 1]
        lappend rp [expr {$step - 11.0 - ($k % 2 ? 1.5 : -1.5) + $clock}]
    }
    foreach k {1 2 3 4 5 6 7 8} {
        set step [lindex [dict get $steps [expr {9 - $k}]] 1]
        lappend rn [expr {$clock - ($step + 1.0 - ($k % 2 ? 1.5 : -1.5))}]
    }
    set later [expr {abs($tq)}]
    if {$tq >= 0} {
        set edges [list [expr {$later + $clock}] $clock {*}$rp {*}[lmap time $rn {expr {$later + $time}}]]
    } else {
        set edges [list $clock [expr {$later + $clock}] {*}[lmap time $rp {expr {$later + $time}}] {*}$rn]
    }
    return $edges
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
        lappend observations [list $tq $tq $read $latency $late [fake_edges $steps $tq]]
    }
    return $observations
}

proc search_case {name {latency_near {}} {latency_peak 0.0}} {
    set ::runs {}
    set ::edge_steps {}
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

test parse-good {times, counts, bits and tap edges of every conversion} -body {
    set conversions [parse_case run_good.log]
    list [llength $conversions] [lrange [lindex $conversions 1] 0 7] \
        [join [lindex $conversions 2 8] {}] [join [lindex $conversions 3 8] {}] \
        [lrange [lindex $conversions 1 9] 0 2] [lindex $conversions 1 9 end]
} -result {4 {-99.979 481.169 381.19 635.259 2017.46 836.347 5 0} 111111110000000 111111111111000 {595.694 695.725 710.336} 881.631}

test observe-good {Tq from the stimulus, latency from the later of a2 and b2} -body {
    lmap observation [observe_case run_good.log] {
        lassign $observation nominal measured read latency late edges
        list $nominal $measured [format %.3f $latency] $late [format %.3f [lindex $edges 0]] \
            [format %.3f [lindex $edges 1]]
    }
} -result {{-100 -99.979 355.178 0 214.504 314.535} {19 18.924 334.918 0 232.001 212.064} {150 150.12 325.820 0 365.210 210.340}}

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
} -result {1 {Tq measured 99.979 ps at a stimulus of -100 ps}}

test observe-unmoved {bits that changed without moving fail} -body {
    list [catch {observe_case run_unmoved.log} message] $message
} -result {1 {3 bits changed at Tq = 19 ps, but only 0 moved and 0 resolved late}}

test observe-warmup {a warm-up conversion that does not read all zeros fails} -body {
    set conversions [parse_case run_good.log]
    list [catch {quantizer::observe [lrange $conversions 1 end] {19 150}} message] $message
} -result {1 {warm-up conversion read 111110000000000, all zeros expected}}

test parse-taps-missing {a conversion without its tap edges fails} -body {
    list [catch {parse_case run_taps_missing.log} message] $message
} -result {1 {conversion 1 missing from the deck output}}

test parse-taps-late {a tap edge after rst fails} -body {
    list [catch {parse_case run_taps_late.log} message] $message
} -result {1 {conversion 2: a tap or clock edge at 2500.0 ps, not between 0 and rst (1976.98 ps)}}

# stimulus

test stimulus-sign {b2 follows a2 by Tq, in both signs} -body {
    set text [quantizer::stimulus {100 -40}]
    set a2 [crossings $text va2]
    set b2 [crossings $text vb2]
    list [expr {[lindex $b2 0] - [lindex $a2 0]}] [expr {[lindex $b2 2] - [lindex $a2 2]}]
} -result {100.0 -40.0}

test stimulus-rst {rst rises 1.1 ns after the later edge and a2 and b2 fall 30 ps into it} -body {
    set text [quantizer::stimulus {100 -40}]
    set a2 [crossings $text va2]
    set b2 [crossings $text vb2]
    set rst [crossings $text vrst]
    list [expr {[lindex $rst 1] - [lindex $b2 0]}] [expr {[lindex $rst 3] - [lindex $a2 2]}] \
        [expr {[lindex $a2 1] - [lindex $rst 1]}] [expr {[lindex $b2 3] - [lindex $rst 3]}] \
        [expr {[lindex $rst 2] - [lindex $rst 1]}]
} -result {1100.0 1100.0 30.0 30.0 200.0}

test stimulus-cycles {one cycle a conversion, rst released before the first} -body {
    set text [quantizer::stimulus {-300 0 300}]
    regexp -line {^\.csparam conversions = (\d+)$} $text -> count
    regexp -line {^\.csparam stop = (\S+)$} $text -> stop
    list $count $stop [lindex [crossings $text vrst] 0] [expr {[lindex [crossings $text va2] 2] - 500 - 2700}]
} -result {3 8.6e-09 250.0 400.0}

test stimulus-limit {a Tq beyond the cycle fails} -body {
    list [catch {quantizer::stimulus {0 750}} message] $message
} -result {1 {Tq '750' is not a number within +-700.0 ps}}

# search

# prediction

# edges after the earlier input: ckp ckn rp1 to rp7 rn1 to rn8
set edges_low {210 800 -1 -1 -1 -1 -1 -1 -1 230 270 310 350 390 430 470 510}
set edges_high {800 205 220 260 300 340 380 420 460 -1 -1 -1 -1 -1 -1 -1 -1}

test predict-known {line_n from -600 ps, C_n - D_nk; line_p from +600 ps, D_pk - C_p} -body {
    quantizer::predict [list [list -600.0 -600.0 [lrepeat 15 0] 300 0 $edges_low] \
        [list 600.0 600.0 [lrepeat 15 1] 300 0 $edges_high]]
} -result {-305 -265 -225 -185 -145 -105 -65 -25 10 50 90 130 170 210 250}

test predict-missing-edge {a tap that did not rise in the prediction run fails} -body {
    list [catch {quantizer::predict [list [list -600.0 -600.0 [lrepeat 15 0] 300 0 $edges_low] \
        [list 600.0 600.0 [lrepeat 15 1] 300 0 [lreplace $edges_high 4 4 -1]]]} message] $message
} -result {1 {no rising edge of rp3 after the earlier input at Tq = 600.0 ps}}

test predict-one-side {a prediction run without its conversion at +600 ps fails} -body {
    list [catch {quantizer::predict [list [list -600.0 -600.0 [lrepeat 15 0] 300 0 $edges_low]]} message] $message
} -result {1 {no conversion at Tq = 600.0 ps to predict from}}

test search-typical {every threshold within a quarter ps, as the midpoint of a 0.5 ps bracket} -body {
    set result [search_case steps_typical.txt]
    errors [dict get $result thresholds] [read_steps steps_typical.txt]
} -result [lrepeat 15 1]

test search-order {therm1 comes first, the values keep their sign} -body {
    set thresholds [dict get [search_case steps_typical.txt] thresholds]
    lmap bit {0 8 14} {expr {round([lindex $thresholds $bit] / 10.0)}}
} -result {-29 2 25}

test search-fast {taps of 27 ps, and two steps 1 ps apart} -body {
    set result [search_case steps_fast.txt]
    errors [dict get $result thresholds] [read_steps steps_fast.txt]
} -result [lrepeat 15 1]

test search-runs {a prediction run, a round of three probes a threshold, then ascending rounds of at most one} -body {
    search_case steps_typical.txt
    set problems {}
    foreach run $::runs {
        lassign $run name tqs
        if {$tqs ne [lsort -real $tqs] || [llength $tqs] != [llength [lsort -unique -real $tqs]]} {
            lappend problems "$name not ascending"
        }
        if {[llength $tqs] > ($name eq "offset" ? 45 : 15)} {
            lappend problems "$name has [llength $tqs] conversions"
        }
    }
    list [lindex $::runs 0 0] [lindex $::runs 0 1] [lindex $::runs 1 0] [llength [lindex $::runs 1 1]] \
        [llength $::runs] $problems
} -result {predict {-600.0 600.0} offset 45 7 {}}

test search-prediction-miss {a threshold a tap away from its prediction is still found} -body {
    set steps [read_steps steps_typical.txt]
    set shifted [dict replace $steps 12 [dict get $steps 13]]
    set ::runs {}
    set ::edge_steps $steps
    set result [quantizer::search [list fake_simulate $shifted]]
    set ::edge_steps {}
    list [errors [dict get $result thresholds] $shifted] [expr {[llength $::runs] <= 8}]
} -result [list [lrepeat 15 1] 1]

test search-latency-round {the worst latency comes from the offset round, 15 ps below therm1's step} -body {
    dict get [search_case steps_typical.txt -302.0 40.0] delay_ps
} -result 340.0

test search-latency-prediction {the worst latency comes from the prediction run} -body {
    dict get [search_case steps_typical.txt -600.0 25.0] delay_ps
} -result 325.0

test search-latency-aperture {a slow conversion within a quarter tap of a step is left out} -body {
    dict get [search_case steps_typical.txt 19.04 400.0] delay_ps
} -result 300.0

test search-latency-cut {a latency that reaches the hold point before rst fails} -body {
    list [catch {search_case steps_typical.txt -302.0 960.0} message] $message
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
} -result {4 4}

test search-twice {a bit that drops back to 0 above its step is not bracketed} -body {
    list [catch {search_case steps_twice.txt} message] $message
} -result {1 {therm6 is not bracketed by the prediction run (0 throughout)}}

test search-glitch {a bit that drops back to 0 above a probe that read 1 fails in a round} -body {
    list [catch {search_case steps_glitch.txt} message] [string match "therm6 reads 0 at Tq = *" $message] \
        [lindex $::runs end 0]
} -result {1 1 round2}

test search-backwards {a bit that falls as Tq rises fails} -body {
    list [catch {search_case steps_backwards.txt} message] [string match "therm11 reads *" $message]
} -result {1 1}

test search-beyond {a step above the prediction run is not bracketed} -body {
    list [catch {search_case steps_beyond.txt} message] $message
} -result {1 {therm15 is not bracketed by the prediction run (0 throughout)}}

test search-below {a step below the prediction run is not bracketed} -body {
    list [catch {search_case steps_below.txt} message] $message
} -result {1 {therm1 is not bracketed by the prediction run (1 throughout)}}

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
