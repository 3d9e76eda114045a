# Codes out of order or off the line, and incomplete conversions, from tdc_random
#
# The figure order_errors adds three counts over the conversions sorted by Tin:
#   - a decrease: a code lower than the code of the next lower Tin;
#   - off the line: a code more than one code from the least-squares line through the
#     points with codes 1 to 14, where a code of 0 counts only if the line lies above 0
#     at that Tin, and a code of 15 only if it lies below 15 (a clipped end is no error);
#   - an incomplete conversion: not exactly one sample rise, one rst rise and one rst
#     fall between its own ref edge and the next one, or sample or rst still high at the
#     next ref edge.
# A conversion can count in more than one part. Fewer than two points with codes 1 to 14,
# or all of them at one Tin, leave no line, and the script fails.

source [file join [file dirname [info script]] log_points.tcl]

set path [logpoints::log_path $argv]

set counts [logpoints::read_words $path random_count]
if {[llength $counts] != 1 || [llength [lindex $counts 0]] != 2} {
    logpoints::fail "$path: expected one random_count line with the number of conversions"
}
lassign [lindex $counts 0] number expected
set expected [logpoints::number $path $number $expected]

# random_point TIN_PS CODE SAMPLES RST_RISES RST_FALLS SAMPLE_HIGH RST_HIGH
set points [logpoints::read_points $path random_point 7]
if {[llength $points] != $expected} {
    logpoints::fail "$path: [llength $points] random_point lines, expected [expr {int($expected)}]"
}
foreach point $points {
    lassign $point tin code samples rises falls sample_high rst_high
    if {$code != round($code) || $code < 0 || $code > 15} {
        logpoints::fail "$path: Tin = $tin ps: code $code is not a code"
    }
    foreach value [list $samples $rises $falls] {
        if {$value != round($value) || $value < 0 || $value > 2} {
            logpoints::fail "$path: Tin = $tin ps: pulse count $value is not 0, 1 or 2"
        }
    }
    foreach value [list $sample_high $rst_high] {
        if {$value != 0 && $value != 1} {
            logpoints::fail "$path: Tin = $tin ps: level $value is neither 0 nor 1"
        }
    }
}
set sorted [logpoints::sort_unique $points "random_point Tin"]

# least-squares line through the codes inside the scale
set n 0
set sum_x 0.0
set sum_y 0.0
foreach point $sorted {
    lassign $point tin code
    if {$code >= 1 && $code <= 14} {
        incr n
        set sum_x [expr {$sum_x + $tin}]
        set sum_y [expr {$sum_y + $code}]
    }
}
if {$n < 2} {
    logpoints::fail "$path: $n codes between 1 and 14, too few for a line"
}
set mean_x [expr {$sum_x / $n}]
set mean_y [expr {$sum_y / $n}]
set sxx 0.0
set sxy 0.0
foreach point $sorted {
    lassign $point tin code
    if {$code >= 1 && $code <= 14} {
        set sxx [expr {$sxx + ($tin - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($tin - $mean_x) * ($code - $mean_y)}]
    }
}
if {$sxx <= 0} {
    logpoints::fail "$path: the codes between 1 and 14 all come from one Tin"
}
set slope [expr {$sxy / $sxx}]
set offset [expr {$mean_y - $slope * $mean_x}]
puts [format "line: %.4f codes/ps, %.3f at 0 ps, through %d codes" $slope $offset $n]

set errors 0
set previous {}
foreach point $sorted {
    lassign $point tin code samples rises falls sample_high rst_high
    set reasons {}
    if {$previous ne {} && $code < $previous} {
        lappend reasons decrease
    }
    set line [expr {$offset + $slope * $tin}]
    if {abs($code - $line) > 1
            && !($code == 0 && $line <= 0) && !($code == 15 && $line >= 15)} {
        lappend reasons [format "%.2f codes off the line" [expr {$code - $line}]]
    }
    if {$samples != 1 || $rises != 1 || $falls != 1 || $sample_high || $rst_high} {
        lappend reasons [format "%d sample, %d rst rise, %d rst fall, sample %s and rst %s at the next ref edge" \
            [expr {int($samples)}] [expr {int($rises)}] [expr {int($falls)}] \
            [expr {$sample_high ? "high" : "low"}] [expr {$rst_high ? "high" : "low"}]]
    }
    incr errors [llength $reasons]
    set verdict [expr {[llength $reasons] ? "counted: [join $reasons {; }]" : "ok"}]
    puts [format "conversion %7.2f ps  code %2d  line %6.2f  %s" $tin [expr {int($code)}] $line $verdict]
    set previous $code
}

logpoints::figure order_errors $errors
