# Gain and flatness of the time amplifier, and the law fitted to each stage

source [file join [file dirname [info script]] log_points.tcl]

proc point_at {points tin} {
    foreach point $points {
        if {abs([lindex $point 0] - $tin) <= 1e-6} {
            return [lindex $point 1]
        }
    }
    return {}
}

# Gain by magnitude m, from the points at +m and -m ps
proc gain_at {points magnitude} {
    set positive [point_at $points $magnitude]
    set negative [point_at $points [expr {-$magnitude}]]
    if {$positive eq {} || $negative eq {}} {
        return {}
    }
    return [expr {($positive - $negative) / (2.0 * $magnitude)}]
}

proc flatness {gains last} {
    set reference [dict get $gains 2]
    set worst 0.0
    dict for {magnitude gain} $gains {
        if {$magnitude <= $last} {
            set worst [expr {max($worst, abs($gain / $reference - 1.0) * 100.0)}]
        }
    }
    return $worst
}

# Tout + Tin = tau ln((Tv + Tin) / (Tv - Tin)) is linear in tau for a given
# Tv, so tau is solved directly and only Tv is searched.
proc law_residual {points tv} {
    set numerator 0.0
    set denominator 0.0
    foreach point $points {
        lassign $point tin tout
        set shape [expr {log(($tv + $tin) / ($tv - $tin))}]
        set numerator [expr {$numerator + $shape * ($tout + $tin)}]
        set denominator [expr {$denominator + $shape * $shape}]
    }
    set tau [expr {$numerator / $denominator}]
    set sum 0.0
    foreach point $points {
        lassign $point tin tout
        set error [expr {$tau * log(($tv + $tin) / ($tv - $tin)) - $tin - $tout}]
        set sum [expr {$sum + $error * $error}]
    }
    return [list $sum $tau]
}

# Best Tv at or above the lower bound: a log grid, then golden section.
# Returns {tv tau pinned}, pinned being 1 when the best is at the bound.
proc fit_law {points tv_low} {
    set steps 400
    set ratio [expr {pow(1000.0, 1.0 / $steps)}]
    set best 0
    set best_sum Inf
    for {set i 0} {$i <= $steps} {incr i} {
        set sum [lindex [law_residual $points [expr {$tv_low * pow($ratio, $i)}]] 0]
        if {$sum < $best_sum} {
            set best $i
            set best_sum $sum
        }
    }
    if {$best == $steps} {
        return {}
    }
    set low [expr {log($tv_low * pow($ratio, max(0, $best - 1)))}]
    set high [expr {log($tv_low * pow($ratio, $best + 1))}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 80} {incr i} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        if {[lindex [law_residual $points [expr {exp($left)}]] 0]
                < [lindex [law_residual $points [expr {exp($right)}]] 0]} {
            set high $right
        } else {
            set low $left
        }
    }
    set tv [expr {exp(($low + $high) / 2.0)}]
    set tau [lindex [law_residual $points $tv] 1]
    return [list $tv $tau [expr {$tv <= $tv_low * 1.0001}]]
}

# The fit uses the points with |Tin| < 0.8 Tv, and Tv depends on the points.
# We fit every set of smallest-|Tin| points with Tv held above 1.25 times
# their largest |Tin|. A set is kept when its Tv clears that bound and it
# cannot grow, because its own fit excludes the next point or the next set
# pins Tv at its bound. Small sets are kept easily but fix Tv poorly, and a
# set reaching into saturation can also be kept, so we take the largest set
# whose rms error is within three times the lowest of those kept.
proc fit_stage {path tag} {
    set points [logpoints::sort_unique [logpoints::read_points $path $tag 2] "$tag Tin"]
    if {[llength $points] == 0} {
        return {}
    }
    set points [lsort -command {apply {{a b} {
        set left [expr {abs([lindex $a 0])}]
        set right [expr {abs([lindex $b 0])}]
        expr {$left < $right ? -1 : $left > $right}
    }}} $points]

    # candidate sets, never splitting a +-Tin pair
    set sets {}
    for {set count 4} {$count <= [llength $points]} {incr count} {
        set largest [expr {abs([lindex $points $count-1 0])}]
        if {$count < [llength $points] && abs([lindex $points $count 0]) - $largest <= 1e-9} {
            continue
        }
        if {$largest > 0.0} {
            lappend sets $count [fit_law [lrange $points 0 $count-1] [expr {1.25 * $largest}]]
        }
    }

    set kept {}
    set lowest_rms Inf
    set scale 0.0
    foreach point $points {
        set scale [expr {max($scale, abs([lindex $point 1]))}]
    }
    foreach {count fit} $sets {
        if {$fit eq {} || [lindex $fit 2]} {
            continue
        }
        lassign $fit tv tau
        if {$count < [llength $points]} {
            set next [dict get $sets [lindex [dict keys $sets] [lsearch -exact [dict keys $sets] $count]+1]]
            if {abs([lindex $points $count 0]) < 0.8 * $tv && $next ne {} && ![lindex $next 2]} {
                continue
            }
        }
        set used [lrange $points 0 $count-1]
        set rms [expr {sqrt([lindex [law_residual $used $tv] 0] / ($count - 2))}]
        lappend kept [list $count $tv $tau $rms]
        set lowest_rms [expr {min($lowest_rms, $rms)}]
    }

    # largest set that fits about as well as the best one
    set best {}
    foreach candidate $kept {
        lassign $candidate count tv tau rms
        if {$rms <= 3.0 * $lowest_rms + 1e-6 * $scale} {
            set best [list $tv $tau]
        }
    }
    if {$best ne {}} {
        return $best
    }

    # A stage far from its offset is linear, and its law then fixes only the gain.
    # The gain comes from a straight line through the origin, and tau and Tv are left out.
    set numerator 0.0
    set denominator 0.0
    foreach point $points {
        lassign $point tin tout
        set numerator [expr {$numerator + $tin * $tout}]
        set denominator [expr {$denominator + $tin * $tin}]
    }
    set gain [expr {$denominator > 0.0 ? $numerator / $denominator : 0.0}]
    if {$gain <= 0.0} {
        logpoints::fail "$path: no consistent law fit and no positive gain in the $tag lines"
    }
    return [list linear $gain]
}

# A stage that did not decide inside its cycle prints "ta_point TIN missing". Within
# +-10 ps that fails the run; beyond it the point is counted and left out of the wide
# flatness, which then covers only the points that decided.
proc undecided_points {path} {
    set undecided {}
    foreach entry [logpoints::read_words $path ta_point] {
        set fields [lrange $entry 1 end]
        if {[lindex $fields end] ne "missing"} {
            continue
        }
        set tin [lindex $fields 0]
        if {[llength $fields] != 2 || ![string is double -strict $tin]} {
            logpoints::fail "$path:[lindex $entry 0]: garbled line: ta_point $fields"
        }
        if {abs($tin) <= 10.0} {
            logpoints::fail "$path:[lindex $entry 0]: no stage edge at Tin = $tin ps"
        }
        lappend undecided $tin
    }
    return $undecided
}

set path [logpoints::log_path $argv]
set undecided [undecided_points $path]
set points [logpoints::read_points $path ta_point 2 missing]
if {[llength $points] == 0} {
    logpoints::fail "$path: no ta_point lines"
}
set points [logpoints::sort_unique $points "ta_point Tin"]

# gain by magnitude
set gains [dict create]
for {set magnitude 1} {$magnitude <= 15} {incr magnitude} {
    set gain [gain_at $points $magnitude]
    if {$gain ne {}} {
        dict set gains $magnitude $gain
    }
}
if {![dict exists $gains 2]} {
    logpoints::fail "$path: the reference points at +-2 ps are missing"
}
set narrow [dict filter $gains script {magnitude gain} {expr {$magnitude <= 10}}]
if {[dict size $narrow] < 2} {
    logpoints::fail "$path: gain at [dict size $narrow] magnitudes within 10 ps, at least 2 needed"
}
if {![dict exists $gains 15] && [llength $undecided] == 0} {
    logpoints::fail "$path: the points at +-15 ps are missing"
}
if {[dict get $gains 2] == 0.0} {
    logpoints::fail "$path: zero gain at 2 ps"
}

dict for {magnitude gain} $narrow {
    logpoints::figure gain $gain
}
logpoints::figure gain_error_pct [flatness $gains 10]
logpoints::figure gain_error_wide_pct [flatness $gains 15]
logpoints::figure wide_undecided_points [llength $undecided]

# law of each stage
foreach stage {1 2} {
    set fit [fit_stage $path stage${stage}_point]
    if {$fit eq {}} {
        continue
    }
    if {[lindex $fit 0] eq "linear"} {
        puts "stage $stage: linear within its points, tau and Tv not fitted"
        logpoints::figure g${stage} [lindex $fit 1]
        continue
    }
    lassign $fit tv tau
    logpoints::figure tau${stage}_ps $tau
    logpoints::figure tv${stage}_ps $tv
    logpoints::figure g${stage} [expr {2.0 * $tau / $tv - 1.0}]
}
