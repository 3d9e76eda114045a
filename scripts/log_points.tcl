# Tagged point lines in a simulation log, shared by the measurement scripts

namespace eval logpoints {}

proc logpoints::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc logpoints::log_path {arguments} {
    if {[llength $arguments] > 1} {
        fail "usage: tclsh [file tail $::argv0] \[logfile\]"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "no logfile given and SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) run.log]
}

proc logpoints::read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Returns one list of numbers for every line whose first word is the tag.
# A tagged line with the wrong number of fields, or a field that is not a
# number, makes the script fail, because a half-read sweep gives wrong figures.
# A tagged line that ends in the word given as skip (for example "missing") is left out.
proc logpoints::read_points {path tag fields {skip ""}} {
    set points {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        if {$skip ne "" && [lindex $words end] eq $skip} {
            continue
        }
        set values [lrange $words 1 end]
        if {[llength $values] != $fields} {
            fail "$path:$number: expected $fields numbers after $tag: $line"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                fail "$path:$number: not a number '$value': $line"
            }
        }
        lappend points [lmap value $values {expr {double($value)}}]
    }
    return $points
}

# Sorted by the first field, which must not repeat.
proc logpoints::sort_unique {points tag} {
    set sorted [lsort -real -index 0 $points]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        set previous [lindex $sorted $i-1 0]
        set current [lindex $sorted $i 0]
        if {abs($current - $previous) <= 1e-9 * max(1.0, abs($current))} {
            fail "$tag $current appears more than once"
        }
    }
    return $sorted
}

proc logpoints::figure {name value} {
    puts "$name = [format %.6g $value]"
}

# Raw word lists of the lines whose first word is the tag
proc logpoints::read_words {path tag} {
    set found {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $tag} {
            lappend found [list $number {*}[lrange $words 1 end]]
        }
    }
    return $found
}

proc logpoints::number {path number value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        fail "$path:$number: not a number '$value'"
    }
    return [expr {double($value)}]
}

# valid against the reset synchroniser. The analog reset ends on the first falling clk
# edge after rst_n rises and the encoder's own reset one period later, so valid must be
# low until the second rising clk edge after that, 2.5 periods after the first falling
# edge, and high from it until rst_n falls again. The log gives "clock FIRST PERIOD"
# (the first rising clk edge and the period, in s), every "reset_release T" and
# "reset_assert T", and "valid_point T LEVEL" samples. Returns the wrong samples.
proc logpoints::valid_errors {path} {
    set clock [read_words $path clock]
    if {[llength $clock] != 1 || [llength [lindex $clock 0]] != 3} {
        fail "$path: expected one clock line with the first edge and the period"
    }
    lassign [lindex $clock 0] number first period
    set first [number $path $number $first]
    set period [number $path $number $period]
    if {$period <= 0} {
        fail "$path:$number: the clock period must be positive"
    }

    set events {}
    foreach kind {release assert} {
        foreach words [read_words $path reset_$kind] {
            if {[llength $words] != 2} {
                fail "$path:[lindex $words 0]: expected one time after reset_$kind"
            }
            lappend events [list [number $path {*}$words] $kind]
        }
    }
    set events [lsort -real -index 0 $events]
    if {[lsearch -index 1 $events release] < 0} {
        fail "$path: no reset_release line"
    }

    set samples [read_words $path valid_point]
    if {[llength $samples] == 0} {
        fail "$path: no valid_point lines"
    }
    set wrong 0
    foreach words $samples {
        if {[llength $words] != 3} {
            fail "$path:[lindex $words 0]: expected a time and a level after valid_point"
        }
        lassign $words number time level
        set time [number $path $number $time]
        set level [number $path $number $level]
        if {$level != 0 && $level != 1} {
            fail "$path:$number: valid level $level is neither 0 nor 1"
        }
        set expected 0
        foreach event $events {
            lassign $event at kind
            if {$at >= $time} {
                break
            }
            set expected 0
            if {$kind eq "release"} {
                set falls [expr {floor(($at - $first - $period / 2) / $period) + 1}]
                set fall [expr {$first + $period / 2 + $falls * $period}]
                set expected [expr {$time > $fall + 2.5 * $period}]
            }
        }
        if {$level != $expected} {
            incr wrong
        }
    }
    return $wrong
}
