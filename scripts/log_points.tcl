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
proc logpoints::read_points {path tag fields} {
    set points {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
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
