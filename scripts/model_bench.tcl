# Model bench: block runs at one corner, the model's parameter file, then the model in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice_run.tcl]

namespace eval model {
    variable root $::root

    # Tin at the inputs for the front-end run (ps). The inner points set the stage-1
    # table; the outer ones find the stage-1 flags, whose offset is 28 to 65 ps.
    variable front_end_tins {-80 -60 -45 -36 -28 -22 -17 -13 -10 -7 -5 -3 -2 -1 0
        1 2 3 5 7 10 13 17 22 28 36 45 60 80}

    # Tin at stage 2's inputs (ps), out past its offset at the slow corners
    variable stage2_tins {-330 -270 -220 -180 -150 -125 -100 -80 -60 -45 -30 -20 -10 -5 0
        5 10 20 30 45 60 80 100 125 150 180 220 270 330}

    # secant gains compared with the transistors, from the front-end run
    variable gain_tins {2 5 10}

    # Within this input range every conversion must decide in its own cycle.
    variable decided_ps 15.0

    # code-density run of the model
    variable samples 131072
    variable seed 20261223
    variable dnl_error_max 0.05

    # Dead time from the settled thermometer to the next conversion: the rst pulse and
    # the return of every block to idle, about 0.5 ns. Only the logic benches' edge
    # placement depends on it; the model bench does not measure it.
    variable reset_ps 500.0
}

# Stimulus for one run: the sources, the breakpoints and the loop's length. A warm-up
# conversion at Tin = 0 comes first and is not used, because the first conversion after
# power-up starts from other internal levels than every later one (design notes).
proc model::stimulus {folder name tins} {
    variable root
    set text [exec [info nameofexecutable] [file join $root benches gen_stimulus.tcl] \
        $name -rst 3.05:250 -warmup 1 -trail 0 {*}$tins]
    set conversions [expr {[llength $tins] + 1}]
    set channel [open [file join $folder stimulus.spice] w]
    puts $channel $text
    puts $channel ".csparam conversions = $conversions"
    puts $channel ".csparam stop_time = [expr {(1.0 + 4.0 * $conversions) * 1e-9}]"
    close $channel
}

proc model::corner_file {folder} {
    lassign [spice::corner_files] header netlist
    set channel [open [file join $folder corner.spice] w]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    close $channel
}

# Starts one deck of benches/model in a folder of its own, for spice::finish.
proc model::start_deck {folder deck tins} {
    variable root
    file mkdir $folder
    spice::init $folder
    corner_file $folder
    stimulus $folder $deck $tins
    file copy -force [file join $root benches model $deck.sp] $folder
    return [spice::start $folder $deck.sp]
}

# Rows "TAG k value..." of a run's output, one for each conversion in order.
# A row that is missing, repeated, short or not numeric fails.
proc model::rows {text tag fields conversions} {
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set values [lrange $words 1 end]
        if {[llength $values] != $fields + 1} {
            error "expected $fields values after '$tag k': $line"
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "not a number '$value': $line"
            }
        }
        set k [lindex $values 0]
        if {$k != [llength $rows]} {
            error "conversion $k out of order: $line"
        }
        lappend rows [lrange $values 1 end]
    }
    if {[llength $rows] != $conversions} {
        error "$tag: [llength $rows] rows for $conversions conversions"
    }
    return $rows
}

# One stage's table from its runs: rows {tin tout delay} sorted by tin, from the
# conversions in which both outputs rose, and the flag limits: midway between the
# last input without the flag and the first with it, on each side. A conversion
# within +-decided of zero must decide; a flag must not appear inside the table.
# points: {nominal tin_in tout delay over under}, with tout empty where undecided.
proc model::stage_table {points decided} {
    set table {}
    set over_at {}
    set under_at {}
    set clear_high {}
    set clear_low {}
    foreach point [lsort -real -index 1 $points] {
        lassign $point nominal tin tout delay over under
        if {$tout eq {}} {
            if {abs($nominal) <= $decided} {
                error "no decision at Tin = $nominal ps"
            }
        } else {
            lappend table [list $tin $tout $delay]
        }
        if {$over} {
            if {$over_at eq {} || $tin < $over_at} { set over_at $tin }
        } elseif {$tin > 0 && ($clear_high eq {} || $tin > $clear_high)} {
            set clear_high $tin
        }
        if {$under} {
            if {$under_at eq {} || $tin > $under_at} { set under_at $tin }
        } elseif {$tin < 0 && ($clear_low eq {} || $tin < $clear_low)} {
            set clear_low $tin
        }
        if {$over && $under} {
            error "both flags at Tin = $nominal ps"
        }
    }
    # A flag that the grid never reaches (stage 1 at the slow corners) is placed at twice
    # the widest input on its side; the next stage's flag then marks the range.
    set widest [tcl::mathfunc::max {*}[lmap point $points {expr {abs([lindex $point 1])}}]]
    if {$over_at eq {}} {
        set over_at [expr {2.0 * $widest}]
        set clear_high {}
    }
    if {$under_at eq {}} {
        set under_at [expr {-2.0 * $widest}]
        set clear_low {}
    }
    if {$over_at <= 0 || $under_at >= 0 || ($clear_high ne {} && $clear_high > $over_at)
            || ($clear_low ne {} && $clear_low < $under_at)} {
        error "flags not monotonic in Tin (over from $over_at, under below $under_at ps)"
    }
    if {[llength $table] < 5} {
        error "only [llength $table] decided points"
    }
    set previous {}
    foreach row $table {
        if {$previous ne {} && [lindex $row 0] <= $previous} {
            error "two points at Tin = $previous ps"
        }
        set previous [lindex $row 0]
    }
    set over_limit [expr {$clear_high eq {} ? $over_at : ($clear_high + $over_at) / 2.0}]
    set under_limit [expr {$clear_low eq {} ? $under_at : ($clear_low + $under_at) / 2.0}]
    return [dict create table $table over $over_limit under $under_limit]
}

# Zero crossing of tout against tin among rows {tin tout ...} sorted by tin
proc model::zero_crossing {table} {
    foreach low [lrange $table 0 end-1] high [lrange $table 1 end] {
        lassign $low tin_low tout_low
        lassign $high tin_high tout_high
        if {$tout_low <= 0 && $tout_high > 0} {
            return [expr {$tin_low - $tout_low * ($tin_high - $tin_low) / ($tout_high - $tout_low)}]
        }
    }
    error "the transfer does not cross zero"
}

# Front end (input pair and stage 1): its input-referred offset, the pair's delay, the
# stage-1 table against Tin at the pins less that offset, and Tout2 at the gain points.
# Times are in ps from the start of each conversion's window, negative where missing.
proc model::front_end {text} {
    variable front_end_tins
    variable decided_ps
    set rows [lrange [rows $text front_end_point 10 [expr {[llength $front_end_tins] + 1}]] 1 end]
    set points {}
    set delays {}
    set tout2 [dict create]
    foreach nominal $front_end_tins row $rows {
        lassign $row t_ref t_fb t_a t_b t_a1 t_b1 t_a2 t_b2 over under
        if {$t_ref < 0 || $t_fb < 0 || $t_a < 0 || $t_b < 0} {
            error "input pair edge missing at Tin = $nominal ps"
        }
        set tin [expr {$t_fb - $t_ref}]
        if {abs($nominal) <= $decided_ps} {
            lappend delays [expr {max($t_a, $t_b) - max($t_ref, $t_fb)}]
        }
        if {$t_a1 >= 0 && $t_b1 >= 0} {
            set tout [expr {$t_b1 - $t_a1}]
            set delay [expr {max($t_a1, $t_b1) - max($t_a, $t_b)}]
        } else {
            set tout {}
            set delay {}
        }
        lappend points [list $nominal $tin $tout $delay [expr {$over > 0}] [expr {$under > 0}]]
        if {$t_a2 >= 0 && $t_b2 >= 0} {
            dict set tout2 $nominal [list $tin [expr {$t_b2 - $t_a2}]]
        }
    }
    set stage [stage_table $points $decided_ps]
    set offset [zero_crossing [dict get $stage table]]
    dict set stage table [lmap row [dict get $stage table] {
        lreplace $row 0 0 [expr {[lindex $row 0] - $offset}]
    }]
    dict set stage over [expr {[dict get $stage over] - $offset}]
    dict set stage under [expr {[dict get $stage under] - $offset}]
    dict set stage offset $offset
    dict set stage pair_delay [mean $delays]
    dict set stage tout2 $tout2
    return $stage
}

proc model::stage2 {text} {
    variable stage2_tins
    set rows [lrange [rows $text stage2_run_point 6 [expr {[llength $stage2_tins] + 1}]] 1 end]
    set points {}
    foreach nominal $stage2_tins row $rows {
        lassign $row t_a1 t_b1 t_a2 t_b2 over under
        if {$t_a1 < 0 || $t_b1 < 0} {
            error "stage-2 input edge missing at Tin = $nominal ps"
        }
        set tin [expr {$t_b1 - $t_a1}]
        if {$t_a2 >= 0 && $t_b2 >= 0} {
            set tout [expr {$t_b2 - $t_a2}]
            set delay [expr {max($t_a2, $t_b2) - max($t_a1, $t_b1)}]
        } else {
            set tout {}
            set delay {}
        }
        lappend points [list $nominal $tin $tout $delay [expr {$over > 0}] [expr {$under > 0}]]
    }
    # stage 2 must decide over the whole of stage 1's range within +-decided
    return [stage_table $points 100.0]
}

proc model::mean {values} {
    if {[llength $values] == 0} {
        error "mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# parameter file that model/zaptimeamp_model.sv reads
proc model::write_params {path corner front stage2 quantizer} {
    variable reset_ps
    set channel [open $path w]
    puts $channel "# zaptimeamp model parameters at $corner, written by scripts/model_bench.tcl"
    puts $channel [format "offset_ps %.4f" [dict get $front offset]]
    puts $channel [format "pair_delay_ps %.4f" [dict get $front pair_delay]]
    foreach {name stage} [list stage1 $front stage2 $stage2] {
        foreach row [dict get $stage table] {
            puts $channel [format "%s_point %.4f %.4f %.4f" $name {*}$row]
        }
        puts $channel [format "%s_over_ps %.4f" $name [dict get $stage over]]
        puts $channel [format "%s_under_ps %.4f" $name [dict get $stage under]]
    }
    set k 0
    foreach threshold [dict get $quantizer thresholds] {
        puts $channel [format "threshold %d %.4f" [incr k] $threshold]
    }
    puts $channel [format "quantizer_delay_ps %.4f" [dict get $quantizer delay_ps]]
    puts $channel [format "reset_ps %.1f" $reset_ps]
    close $channel
}

# Runs the code-density testbench on the model and returns its output.
proc model::run_density {folder params samples} {
    variable root
    variable seed
    variable gain_tins
    set points [open [file join $folder gain_points.txt] w]
    foreach tin $gain_tins {
        puts $points "$tin\n-$tin"
    }
    close $points
    set binary [file join $folder code_density.vvp]
    exec iverilog -g2012 -o $binary [file join $root benches model code_density.sv] \
        [file join $root model zaptimeamp_model.sv] [file join $root rtl tdc_encoder.sv] 2>@1
    set status [catch {exec sh -c {cd "$1" && exec vvp -n "$2" "+params=$3" "+samples=$4" "+seed=$5"} \
        sh $folder $binary $params $samples $seed} text]
    set channel [open [file join $folder code_density.log] w]
    puts $channel $text
    close $channel
    if {$status || [regexp -line {(?i)^.*(fatal|error).*$} $text line]} {
        error "the model run failed: [expr {[info exists line] ? $line : $text}]"
    }
    return $text
}

# Code counts "code_count k n" for k = 0..15, each exactly once
proc model::code_counts {text} {
    set counts [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "code_count"} {
            continue
        }
        lassign $words - code count
        if {[llength $words] != 3 || ![string is integer -strict $code]
                || ![string is integer -strict $count] || $code < 0 || $code > 15 || $count < 0} {
            error "bad code count line: $line"
        }
        if {[dict exists $counts $code]} {
            error "code $code counted twice"
        }
        dict set counts $code $count
    }
    if {[dict size $counts] != 16} {
        error "[dict size $counts] code counts instead of 16"
    }
    return [lmap code [lsort -integer [dict keys $counts]] {dict get $counts $code}]
}

# DNL of codes 1 to 14 from a code density over a range that covers them, and
# the estimate's own error: three sigma of the fullest code's count, in LSB.
proc model::dnl {counts} {
    set inner [lrange $counts 1 14]
    if {[llength $inner] != 14} {
        error "need counts for codes 0 to 15"
    }
    set average [mean $inner]
    if {$average <= 0 || [lindex $counts 0] == 0 || [lindex $counts 15] == 0} {
        error "the sampled range does not cover codes 0 to 15"
    }
    set worst 0.0
    foreach count $inner {
        set error [expr {$count / $average - 1.0}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    set error [expr {3.0 * sqrt(max(1, [tcl::mathfunc::max {*}$inner])) / $average}]
    return [list [expr {abs($worst)}] $worst $error]
}

# Model points "model_point tin tout2", one for each Tin asked
proc model::model_points {text tins} {
    set points [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "model_point"} {
            continue
        }
        if {[llength $words] != 3 || ![string is double -strict [lindex $words 1]]
                || ![string is double -strict [lindex $words 2]]} {
            error "bad model point line: $line"
        }
        dict set points [expr {double([lindex $words 1])}] [lindex $words 2]
    }
    foreach tin $tins {
        if {![dict exists $points [expr {double($tin)}]]} {
            error "no model point at Tin = $tin ps"
        }
    }
    return $points
}

# Worst relative difference (%) of the secant gain (Tout(+T) - Tout(-T)) / (Tin(+T) - Tin(-T))
# between the model and the transistors. Both dicts map the nominal Tin to {tin tout}.
proc model::gain_error {model transistors tins} {
    set worst 0.0
    foreach tin $tins {
        foreach which {model transistors} {
            set table [set $which]
            foreach side [list $tin -$tin] {
                if {![dict exists $table $side]} {
                    error "$which has no point at Tin = $side ps"
                }
            }
            lassign [dict get $table $tin] high_in high_out
            lassign [dict get $table -$tin] low_in low_out
            if {$high_in <= $low_in} {
                error "$which: Tin of the +$tin point is not above that of the -$tin point"
            }
            set gain($which) [expr {($high_out - $low_out) / ($high_in - $low_in)}]
        }
        if {$gain(transistors) <= 0} {
            error "transistor gain $gain(transistors) at $tin ps"
        }
        set difference [expr {100.0 * ($gain(model) / $gain(transistors) - 1.0)}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
    }
    return $worst
}

proc model::main {} {
    variable gain_tins
    variable dnl_error_max
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run through signoff"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    uplevel #0 [list source [file join $::root scripts model_quantizer.tcl]]

    # The three block runs are independent, so the front end and stage 2 run beside
    # the quantizer's rounds.
    variable front_end_tins
    variable stage2_tins
    set front_run [start_deck [file join $folder front_end] front_end $front_end_tins]
    set stage2_run [start_deck [file join $folder stage2] stage2 $stage2_tins]
    set quantizer [quantizer::measure [file join $folder quantizer]]
    set front [front_end [spice::finish $front_run]]
    set stage2 [stage2 [spice::finish $stage2_run]]
    set params [file join $folder model_params.txt]
    write_params $params $::env(SIGNOFF_CORNER) $front $stage2 $quantizer

    # A code twice as wide as the others (a threshold on top of its neighbour) raises the
    # estimate's error by its square root, so the density runs again with four times the
    # samples, at most twice.
    variable samples
    set count $samples
    for {set attempt 1} {1} {incr attempt} {
        set text [run_density $folder $params $count]
        lassign [dnl [code_counts $text]] dnl_lsb dnl_signed dnl_error
        if {$dnl_error < $dnl_error_max} {
            break
        }
        if {$attempt == 3} {
            error "DNL estimate error $dnl_error LSB with $count samples, not under $dnl_error_max"
        }
        set count [expr {$count * 4}]
    }
    set model [dict create]
    foreach {tin tout} [model_points $text [concat $gain_tins [lmap t $gain_tins {expr {-$t}}]]] {
        dict set model [expr {round($tin)}] [list $tin $tout]
    }
    set transistors [dict create]
    foreach tin $gain_tins {
        foreach side [list $tin -$tin] {
            if {![dict exists $front tout2 $side]} {
                error "two-stage run: no Tout2 at Tin = $side ps"
            }
            dict set transistors $side [dict get $front tout2 $side]
        }
    }
    set gain_error [gain_error $model $transistors $gain_tins]
    regexp -line {^lsb_ps\s+(\S+)} $text -> lsb
    regexp -line {^offset_ps\s+(\S+)} $text -> offset

    puts [format "dnl_lsb = %.4f" $dnl_lsb]
    puts [format "dnl_signed_lsb = %.4f" $dnl_signed]
    puts [format "dnl_error_lsb = %.4f" $dnl_error]
    puts [format "gain_error_pct = %.3f" [expr {abs($gain_error)}]]
    puts [format "gain_error_signed_pct = %.3f" $gain_error]
    if {[info exists lsb]} { puts "lsb_ps = $lsb" }
    if {[info exists offset]} { puts "offset_ps = $offset" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        spice::stop_all
        puts stderr "model_bench: $message"
        exit 1
    }
}
