# Thresholds and latency of the delay line, measured through its flip-flops

namespace eval quantizer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches model quantizer.sp]

    # Search, in ps of Tq. The prediction run converts at -far (line_n alone reaches its
    # end) and +far (line_p), and its tap and clock edges predict every threshold but for
    # the flip-flops' setup offset and the clock's load, which move with the line and with
    # Tq. The offset round then probes each threshold at offset_probes offsets spread over
    # offset_from to offset_to taps about its prediction, and bisection narrows the brackets.
    variable far 600.0
    variable offset_from -0.5
    variable offset_to 0.75
    variable offset_probes 3
    variable rounds 10
    variable resolution 0.5

    # latency only from conversions at least this far from every threshold, in mean
    # threshold spacings (taps)
    variable aperture 0.25

    # Cycle of the deck in ps. a2 and b2 sit symmetrically about the centre, rst follows the
    # later of them by rst_after, and a2 and b2 fall again inside rst, as stage 2 clears.
    variable first 500.0
    variable period 2700.0
    variable centre 400.0
    variable rst_after 1100.0
    variable rst_width 200.0
    variable clear_after 30.0
    variable ramp 62.5
    variable hold_margin 100.0
    variable settle_margin 150.0
    variable read_margin 20.0
    variable tq_limit 700.0

    # a bit further beyond a rail than this fraction of vdd is garbage
    variable overshoot 0.1

    # measured Tq against the stimulus
    variable tq_tolerance 2.0

    variable bits 15

    # ngspice runs side by side for each round, one thread each, and more for a round
    # with more probes than that many runs of run_length
    variable runs_at_once 3
    variable run_length 15
}

# stimulus

proc quantizer::format_ps {value} {
    return [format %.5fp $value]
}

# PWL points of one source that sits at vdd, falls at each time of falls and rises at each of rises
proc quantizer::pwl_points {falls rises} {
    variable ramp
    set points [list 0 {{vdd}}]
    foreach fall $falls rise $rises {
        lappend points [format_ps [expr {$fall - $ramp / 2}]] {{vdd}} \
            [format_ps [expr {$fall + $ramp / 2}]] 0 \
            [format_ps [expr {$rise - $ramp / 2}]] 0 \
            [format_ps [expr {$rise + $ramp / 2}]] {{vdd}}
    }
    return $points
}

proc quantizer::pwl_source {name node points} {
    set lines [list "$name $node 0 pwl("]
    foreach {time level} $points {
        lappend lines "+ $time $level"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Sources for one run, a list of Tq in ps, one conversion each. rst is high from the start
# until shortly before the first cycle, so the run starts from cleared taps and armed clocks.
proc quantizer::stimulus {tqs} {
    variable first
    variable period
    variable centre
    variable rst_after
    variable rst_width
    variable clear_after
    variable ramp
    variable read_margin
    variable hold_margin
    variable tq_limit

    set a2_falls {}
    set b2_falls {}
    set rises {}
    set rst_points [list 0 {{vdd}} [format_ps [expr {$first - 250.0 - $ramp / 2}]] {{vdd}} \
        [format_ps [expr {$first - 250.0 + $ramp / 2}]] 0]
    set index 0
    foreach tq $tqs {
        if {![string is double -strict $tq] || abs($tq) > $tq_limit} {
            error "Tq '$tq' is not a number within +-$tq_limit ps"
        }
        set start [expr {$first + $index * $period}]
        lappend a2_falls [expr {$start + $centre - $tq / 2.0}]
        lappend b2_falls [expr {$start + $centre + $tq / 2.0}]
        set rst_at [expr {$start + $centre + abs($tq) / 2.0 + $rst_after}]
        lappend rises [expr {$rst_at + $clear_after}]
        lappend rst_points [format_ps [expr {$rst_at - $ramp / 2}]] 0 \
            [format_ps [expr {$rst_at + $ramp / 2}]] {{vdd}} \
            [format_ps [expr {$rst_at + $rst_width - $ramp / 2}]] {{vdd}} \
            [format_ps [expr {$rst_at + $rst_width + $ramp / 2}]] 0
        incr index
    }
    set stop [expr {$first + $index * $period}]

    set lines [list "* quantizer sources, [llength $tqs] conversions"]
    lappend lines ".csparam conversions = $index"
    foreach {name value} [list first $first period $period hold_margin $hold_margin \
            read_margin $read_margin stop $stop] {
        lappend lines ".csparam $name = [format %.6g [expr {$value * 1e-12}]]"
    }
    lappend lines [pwl_source va2 a2_src [pwl_points $a2_falls $rises]]
    lappend lines [pwl_source vb2 b2_src [pwl_points $b2_falls $rises]]
    lappend lines [pwl_source vrst rst_src $rst_points]
    return [join $lines \n]\n
}

# deck output

proc quantizer::number {value line} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "not a number '$value' in: $line"
    }
    return [expr {double($value)}]
}

# Reads the quantizer_edges, quantizer_taps and quantizer_conversion lines of a run of count
# conversions. Returns one list a conversion: measured Tq, the a2, b2, sample, rst and settle
# times (ps from the cycle start), the numbers of bits that moved before rst and that
# resolved late, the 15 bits read after rst (therm1 first), and the rising edges of ckp, ckn,
# rp1 to rp7 and rn1 to rn8 (ps from the cycle start, -1 where there was none).
proc quantizer::parse {text count} {
    variable bits
    variable overshoot
    variable period

    set edges [dict create]
    set conversions [dict create]
    set taps [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set tag [lindex $words 0]
        if {$tag eq "quantizer_edges"} {
            set fields 7
            set table edges
        } elseif {$tag eq "quantizer_conversion"} {
            set fields [expr {9 + $bits}]
            set table conversions
        } elseif {$tag eq "quantizer_taps"} {
            set fields 18
            set table taps
        } else {
            continue
        }
        if {[llength $words] != $fields + 1} {
            error "expected $fields fields after $tag: $line"
        }
        set index [lindex $words 1]
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "conversion '$index' out of 0 to [expr {$count - 1}]: $line"
        }
        if {[dict exists [set $table] $index]} {
            error "conversion $index printed twice: $line"
        }
        dict set $table $index [lmap value [lrange $words 2 end] {number $value $line}]
    }

    set result {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $edges $index] || ![dict exists $conversions $index]
                || ![dict exists $taps $index]} {
            error "conversion $index missing from the deck output"
        }
        foreach name {a2 b2 ckp ckn sample rst} value [dict get $edges $index] {
            if {$value != 1} {
                error "conversion $index: [format %g $value] rising edges of $name in its cycle, 1 expected"
            }
        }
        set values [dict get $conversions $index]
        lassign $values tq a2 b2 sample rst settle moved late
        set levels [lrange $values 8 end]
        if {$a2 <= 0 || $b2 <= 0 || $a2 >= $rst || $b2 >= $rst} {
            error "conversion $index: a2 at $a2 ps or b2 at $b2 ps outside 0 to rst ($rst ps)"
        }
        if {abs($tq - ($b2 - $a2)) > 0.01} {
            error "conversion $index: Tq $tq ps is not b2 - a2"
        }
        if {$sample <= 0 || $sample >= $rst} {
            error "conversion $index: sample at $sample ps outside 0 to rst ($rst ps)"
        }
        if {$rst >= $period} {
            error "conversion $index: rst at $rst ps outside its cycle"
        }
        if {$moved != round($moved) || $late != round($late) || $moved < 0 || $late < 0
                || $moved + $late > $bits} {
            error "conversion $index: $moved bits moved and $late resolved late"
        }
        if {$moved > 0 && ($settle <= 0 || $settle >= $rst)} {
            error "conversion $index: outputs settled at $settle ps, not between 0 and rst ($rst ps)"
        }
        # An undecided bit is read at half vdd, as a gate reads it, and counted as late.
        set read {}
        set bit 0
        foreach level $levels {
            incr bit
            if {$level < -$overshoot || $level > 1.0 + $overshoot} {
                error "conversion $index: therm$bit at [format %.3f $level] of vdd"
            }
            lappend read [expr {$level > 0.5 ? 1 : 0}]
        }
        set times [dict get $taps $index]
        foreach time $times {
            if {$time != -1 && ($time <= 0 || $time >= $rst)} {
                error "conversion $index: a tap or clock edge at $time ps, not between 0 and rst ($rst ps)"
            }
        }
        lappend result [list $tq $a2 $b2 $sample $rst $settle [expr {int($moved)}] \
            [expr {int($late)}] $read $times]
    }
    return $result
}

# Observations from one run, one a Tq: nominal and measured Tq, the bits, the latency from
# the later input edge to the last output settled before rst (ps, empty where none moved),
# the number of bits that resolved late, and the edges of ckp, ckn and the taps after the
# earlier of a2 and b2 (ps, -1 where there was none). The first conversion of every run is a
# warm-up conversion, which must read all zeros, so every run starts from the history of an
# ascending sweep.
proc quantizer::observe {conversions tqs} {
    variable bits
    variable tq_tolerance

    if {[llength $conversions] != [llength $tqs] + 1} {
        error "[llength $conversions] conversions for [llength $tqs] Tq values and the warm-up conversion"
    }
    set previous [lindex $conversions 0 8]
    if {$previous ne [lrepeat $bits 0]} {
        error "warm-up conversion read [join $previous {}], all zeros expected"
    }
    set observations {}
    foreach conversion [lrange $conversions 1 end] nominal $tqs {
        lassign $conversion tq a2 b2 sample rst settle moved late read times
        if {abs($tq - $nominal) > $tq_tolerance} {
            error "Tq measured $tq ps at a stimulus of $nominal ps"
        }
        set changed 0
        foreach old $previous new $read {
            incr changed [expr {$old != $new}]
        }
        if {$changed > $moved + $late} {
            error "$changed bits changed at Tq = $nominal ps, but only $moved moved and $late resolved late"
        }
        set latency {}
        if {$moved > 0} {
            set latency [expr {$settle - max($a2, $b2)}]
        }
        set first [expr {min($a2, $b2)}]
        set edges [lmap time $times {expr {$time == -1 ? -1 : $time - $first}}]
        lappend observations [list $nominal $tq $read $latency $late $edges]
        set previous $read
    }
    return $observations
}

# prediction and search

proc quantizer::open_brackets {} {
    variable bits
    return [lrepeat $bits [list -Inf Inf]]
}

# A bracket holds the highest Tq read as 0 and the lowest read as 1. Every observation narrows
# every bracket, and a 1 at or below a 0, or a 0 at or above a 1, means that the bit flips
# more than once or backwards along Tq.
proc quantizer::narrow {brackets observations} {
    foreach observation $observations {
        lassign $observation tq - read
        set updated {}
        set bit 0
        foreach bracket $brackets value $read {
            incr bit
            lassign $bracket low high
            if {$value == 1} {
                if {$tq <= $low} {
                    error "therm$bit reads 1 at Tq = $tq ps and 0 at $low ps"
                }
                set high [expr {min($high, $tq)}]
            } else {
                if {$tq >= $high} {
                    error "therm$bit reads 0 at Tq = $tq ps and 1 at $high ps"
                }
                set low [expr {max($low, $tq)}]
            }
            lappend updated [list $low $high]
        }
        set brackets $updated
    }
    return $brackets
}

# Thresholds without the setup offset, therm1 first, from the prediction run. At -far line_n
# runs first: tap k of it is read by ckn, which a2 starts at +C_n, so its bit (therm 9 - k)
# flips near C_n - D_nk. At +far line_p runs first, and therm 8 + k flips near D_pk - C_p.
proc quantizer::predict {observations} {
    variable far
    set found [dict create]
    foreach observation $observations {
        lassign $observation nominal - - - - edges
        if {abs($nominal) == $far} {
            dict set found [expr {$nominal < 0 ? "low" : "high"}] $edges
        }
    }
    foreach side {low high} {
        if {![dict exists $found $side]} {
            error "no conversion at Tq = [expr {$side eq "low" ? -$far : $far}] ps to predict from"
        }
    }
    set names {ckp ckn rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8}
    foreach side {low high} nodes {{ckp rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8} {ckn rp1 rp2 rp3 rp4 rp5 rp6 rp7}} {
        foreach node $nodes {
            set time [lindex [dict get $found $side] [lsearch -exact $names $node]]
            if {$time <= 0} {
                error "no rising edge of $node after the earlier input at Tq = [expr {$side eq "low" ? -$far : $far}] ps"
            }
            set $node $time
        }
    }
    set predictions {}
    foreach node {rn8 rn7 rn6 rn5 rn4 rn3 rn2 rn1} {
        lappend predictions [expr {$ckn - [set $node]}]
    }
    foreach node {rp1 rp2 rp3 rp4 rp5 rp6 rp7} {
        lappend predictions [expr {[set $node] - $ckp}]
    }
    if {[lindex $predictions end] <= [lindex $predictions 0]} {
        error "predicted thresholds [join [lmap value $predictions {format %.1f $value}]] do not span the lines"
    }
    return $predictions
}

proc quantizer::lines {} {
    return {{1 2 3 4 5 6 7 8} {9 10 11 12 13 14 15}}
}

# offset_probes probes a threshold, on offsets spread evenly over the offset range along its
# line, so that neighbouring thresholds fill each other's gaps
proc quantizer::offset_probes {predictions tap} {
    variable offset_from
    variable offset_to
    variable offset_probes
    set tqs {}
    foreach line [lines] {
        set count [llength $line]
        set step [expr {($offset_to - $offset_from) / double($offset_probes * $count)}]
        set index 0
        foreach bit $line {
            set predicted [lindex $predictions $bit-1]
            for {set probe 0} {$probe < $offset_probes} {incr probe} {
                set slot [expr {$index + $probe * $count}]
                lappend tqs [expr {$predicted + ($offset_from + ($slot + 0.5) * $step) * $tap}]
            }
            incr index
        }
    }
    return [lsort -real -unique $tqs]
}

# midpoints of the brackets still wider than the resolution, ascending, each once
proc quantizer::probes {brackets} {
    variable resolution
    set middles {}
    foreach bracket $brackets {
        lassign $bracket low high
        if {$high - $low > $resolution} {
            lappend middles [expr {($low + $high) / 2.0}]
        }
    }
    return [lsort -real -unique $middles]
}

# Runs the search through simulate, a command that takes a run name and an ascending list of
# Tq and returns their observations: a prediction run at -far and +far, one round of probes
# about each predicted threshold, then bisection until every bracket is within the
# resolution. Returns the thresholds (ps, therm1 first), the worst latency (ps) and the
# number of conversions with a bit that resolved late. The flip-flops remember their
# previous state, so Tq ascends within every run and each threshold is the one of an
# ascending sweep.
proc quantizer::search {simulate} {
    variable far
    variable rounds
    variable rst_after
    variable hold_margin
    variable settle_margin
    variable aperture

    set seen [{*}$simulate predict [list -$far $far]]
    set brackets [narrow [open_brackets] $seen]
    set bit 0
    foreach bracket $brackets {
        incr bit
        lassign $bracket low high
        if {$low == -Inf || $high == Inf} {
            error "therm$bit is not bracketed by the prediction run ([expr {$low == -Inf ? 1 : 0}] throughout)"
        }
    }
    set predictions [predict $seen]
    set tap [expr {([lindex $predictions end] - [lindex $predictions 0]) / ([llength $predictions] - 1)}]

    set observations [{*}$simulate offset [offset_probes $predictions $tap]]
    set brackets [narrow $brackets $observations]
    lappend seen {*}$observations

    for {set round 1} {$round <= $rounds} {incr round} {
        set tqs [probes $brackets]
        if {[llength $tqs] == 0} {
            break
        }
        set observations [{*}$simulate round$round $tqs]
        set brackets [narrow $brackets $observations]
        lappend seen {*}$observations
    }
    if {[llength [probes $brackets]] > 0} {
        error "brackets still open after $rounds rounds"
    }

    set thresholds [lmap bracket $brackets {expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}}]

    # A flip-flop whose data arrives close to its clock settles slowly, or only at rst, so
    # the latency is taken over the conversions outside the aperture around every threshold.
    set tap [expr {abs([lindex $thresholds end] - [lindex $thresholds 0]) / ([llength $thresholds] - 1)}]
    set latencies {}
    set late 0
    foreach observation $seen {
        lassign $observation tq - - latency late_bits
        if {$late_bits > 0} {
            incr late
        }
        if {$latency eq {}} {
            continue
        }
        set distance [tcl::mathfunc::min {*}[lmap threshold $thresholds {expr {abs($tq - $threshold)}}]]
        if {$distance >= $aperture * $tap} {
            lappend latencies $latency
        }
    }
    if {[llength $latencies] == 0} {
        error "no conversion outside the aperture moved an output, so no latency"
    }

    # an output still moving near the hold point may have been cut off by it
    set worst [tcl::mathfunc::max {*}$latencies]
    set limit [expr {$rst_after - $hold_margin - $settle_margin}]
    if {$worst > $limit} {
        error "latency $worst ps is within $settle_margin ps of the hold point before rst"
    }
    return [dict create thresholds $thresholds delay_ps $worst late_conversions $late]
}

# ngspice

# Ascending tqs cut into at most count runs of about equal length, in order
proc quantizer::chunks {tqs count} {
    if {$count < 1} {
        error "cannot cut Tq into $count runs"
    }
    set total [llength $tqs]
    set count [expr {min($count, $total)}]
    set pieces {}
    set from 0
    for {set index 1} {$index <= $count} {incr index} {
        set to [expr {($total * $index) / $count}]
        lappend pieces [lrange $tqs $from [expr {$to - 1}]]
        set from $to
    }
    return $pieces
}

# Runs the conversions at tqs through the deck and returns their observations. The
# ascending tqs are cut into runs that ngspice simulates side by side, each
# in a folder of its own and each with the warm-up conversion first, so every run starts
# from all taps at zero and steps upwards, as the whole sweep would.
proc quantizer::simulate {folder name tqs} {
    variable deck
    variable far
    variable runs_at_once
    variable run_length
    lassign [spice::corner_files] header netlist
    set started {}
    set part 0
    set count [expr {max($runs_at_once, ([llength $tqs] + $run_length - 1) / $run_length)}]
    foreach piece [chunks $tqs $count] {
        set run [file join $folder $name-[incr part]]
        file delete -force $run
        spice::init $run
        set channel [open [file join $run corner.spice] w]
        puts $channel "* corner models and cells\n.include $header\n.include $netlist"
        close $channel
        set channel [open [file join $run stimulus.spice] w]
        puts -nonewline $channel [stimulus [concat [list -$far] $piece]]
        close $channel
        file copy $deck [file join $run quantizer.sp]
        lappend started [list $piece [spice::start $run quantizer.sp]]
    }
    set observations {}
    foreach run $started {
        lassign $run piece handle
        set text [spice::finish $handle]
        lappend observations {*}[observe [parse $text [expr {[llength $piece] + 1}]] $piece]
    }
    return $observations
}

proc quantizer::measure {folder} {
    return [search [list quantizer::simulate $folder]]
}
