# Static linearity of the converter from its tdc_point sweep

source [file join [file dirname [info script]] log_points.tcl]

set path [logpoints::log_path $argv]
set points [logpoints::read_points $path tdc_point 2]
if {[llength $points] < 2} {
    logpoints::fail "$path: [llength $points] tdc_point lines, at least 2 needed"
}
foreach point $points {
    set code [lindex $point 1]
    if {$code != round($code) || $code < 0} {
        logpoints::fail "$path: code $code at Tin = [lindex $point 0] ps is not a code"
    }
}
set points [logpoints::sort_unique $points "tdc_point Tin"]

# steps and codes reached
set decreases 0
set transitions {}
set reached [dict create]
lassign [lindex $points 0] previous_tin previous_code
dict set reached [expr {int($previous_code)}] 1
foreach point [lrange $points 1 end] {
    lassign $point tin code
    dict set reached [expr {int($code)}] 1
    if {$code < $previous_code} {
        incr decreases
    }
    if {$code != $previous_code} {
        lappend transitions [list [expr {($tin + $previous_tin) / 2.0}] \
            [expr {int($previous_code)}] [expr {int($code)}]]
    }
    set previous_tin $tin
    set previous_code $code
}

set codes [lsort -integer [dict keys $reached]]
set missing 0
for {set code [lindex $codes 0]} {$code <= [lindex $codes end]} {incr code} {
    if {![dict exists $reached $code]} {
        incr missing
    }
}

foreach transition $transitions {
    lassign $transition tin from to
    puts "transition [format %.6g $tin] $from $to"
}
logpoints::figure nonmonotonic_steps $decreases
logpoints::figure missing_codes $missing
logpoints::figure codes_spanned [llength $codes]
logpoints::figure valid_errors [logpoints::valid_errors $path]

# One sample pulse a conversion. A conversion that is lost leaves the previous code in the
# flip-flops, which a sweep of small steps cannot tell from a converted one.
set counts [logpoints::sort_unique [logpoints::read_points $path sample_count 2] "sample_count Tin"]
if {[llength $counts] != [llength $points]} {
    logpoints::fail "$path: [llength $counts] sample_count lines for [llength $points] tdc_point lines"
}
set lost 0
foreach count $counts point $points {
    lassign $count tin pulses
    if {abs($tin - [lindex $point 0]) > 1e-9} {
        logpoints::fail "$path: sample_count at Tin = $tin ps has no tdc_point"
    }
    if {$pulses != round($pulses) || $pulses < 0} {
        logpoints::fail "$path: $pulses sample pulses at Tin = $tin ps"
    }
    if {$pulses != 1} {
        incr lost
    }
}
logpoints::figure lost_conversions $lost

# Highest power of any conversion cycle. Each tdc_point needs its power_point, and a
# cycle that reads no positive power is a failed measure.
set powers [logpoints::sort_unique [logpoints::read_points $path power_point 2] "power_point Tin"]
if {[llength $powers] != [llength $points]} {
    logpoints::fail "$path: [llength $powers] power_point lines for [llength $points] tdc_point lines"
}
set highest {}
foreach power $powers point $points {
    lassign $power tin milliwatts
    if {abs($tin - [lindex $point 0]) > 1e-9} {
        logpoints::fail "$path: power_point at Tin = $tin ps has no tdc_point"
    }
    if {$milliwatts <= 0} {
        logpoints::fail "$path: power $milliwatts mW at Tin = $tin ps"
    }
    if {$highest eq {} || $milliwatts > [lindex $highest 1]} {
        set highest $power
    }
}
puts "power_max_at [format %.6g [lindex $highest 0]]"
logpoints::figure power_max_mw [lindex $highest 1]

# mean code width between the outer transitions
if {[llength $transitions] < 2} {
    logpoints::fail "$path: [llength $transitions] code transitions, at least 2 needed for the LSB"
}
lassign [lindex $transitions 0] first_tin - first_code
lassign [lindex $transitions end] last_tin - last_code
if {$last_code == $first_code} {
    logpoints::fail "$path: the first and last transitions end on the same code $first_code"
}
logpoints::figure lsb_ps [expr {($last_tin - $first_tin) / double($last_code - $first_code)}]
