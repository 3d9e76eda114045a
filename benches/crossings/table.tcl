# One table of the crossing runs against the specification's limits
# usage: tclsh table.tcl CONFIG RUNS (RUNS holds BENCH-CORNER folders and their logs)

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh [file tail $argv0] CONFIG RUNS"
    exit 2
}
lassign $argv config runs

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# corners and rows from the configuration (flat TOML, one key a line)
set corners {}
set rows {}
set section ""
foreach line [split [read_file $config] \n] {
    set line [string trim $line]
    if {[regexp {^\[\[(\w+)\]\]$} $line -> section]} {
        if {$section eq "spec"} {
            lappend rows [dict create name "" figure "" min "" max "" unit ""]
        }
        continue
    }
    if {[regexp {^\[} $line]} {
        set section ""
        continue
    }
    if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
        continue
    }
    set value [string trim $value {"}]
    if {$section eq "corner" && $key eq "name"} {
        lappend corners $value
    } elseif {$section eq "spec" && $key in {name figure min max unit}} {
        set row [lindex $rows end]
        dict set row $key $value
        lset rows end $row
    }
}
if {[llength $corners] == 0 || [llength $rows] == 0} {
    puts stderr "$config: no corners or no spec rows"
    exit 2
}

# worst figure of every row that a run judged, from its table.md
proc judged {folder} {
    set path [file join $folder spec table.md]
    if {![file readable $path]} {
        return {}
    }
    set found {}
    foreach line [split [read_file $path] \n] {
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[llength $cells] < 9 || [lindex $cells 1] in {Row ---}} {
            continue
        }
        dict set found [lindex $cells 1] [list [lindex $cells 3] [lindex $cells 8]]
    }
    return $found
}

# first lines of a run's output that say why it failed
proc reason {log} {
    if {![file readable $log]} {
        return "no log"
    }
    set lines {}
    foreach line [split [read_file $log] \n] {
        if {[regexp -nocase {error|fail|cannot|missing|not a number|stage nodes|found nothing} $line]} {
            lappend lines [string range [string trim $line] 0 199]
        }
        if {[llength $lines] == 1} {
            break
        }
    }
    if {[llength $lines] == 0} {
        return "no figure printed"
    }
    return [join $lines "\n    "]
}

# a run not made reads "-", a run without the figure "failed"
set table {}
set failures {}
set missed 0
foreach row $rows {
    set bench [lindex [split [dict get $row figure] .] 0]
    set limit {}
    if {[dict get $row min] ne ""} {
        lappend limit ">= [dict get $row min]"
    }
    if {[dict get $row max] ne ""} {
        lappend limit "<= [dict get $row max]"
    }
    set line [list [dict get $row name] "[join $limit { }] [dict get $row unit]"]
    foreach corner $corners {
        set folder [file join $runs $bench-$corner]
        if {![file isdirectory $folder] && ![file exists $folder.log]} {
            lappend line "-"
            continue
        }
        set found [judged $folder]
        if {![dict exists $found [dict get $row name]]} {
            lappend line "failed"
            dict set failures $bench-$corner [reason $folder.log]
            incr missed
            continue
        }
        lassign [dict get $found [dict get $row name]] worst status
        if {$worst eq ""} {
            lappend line "failed"
            dict set failures $bench-$corner [reason $folder.log]
            incr missed
        } elseif {[string match "met*" $status]} {
            lappend line $worst
        } else {
            lappend line "$worst MISSED"
            incr missed
        }
    }
    lappend table $line
}

# columns as wide as their widest entry
set header [list row limit {*}$corners]
set widths {}
for {set i 0} {$i < [llength $header]} {incr i} {
    set width [string length [lindex $header $i]]
    foreach line $table {
        set width [expr {max($width, [string length [lindex $line $i]])}]
    }
    lappend widths $width
}
foreach line [list $header {*}$table] {
    set out {}
    foreach cell $line width $widths {
        lappend out [format "%-*s" $width $cell]
    }
    puts [string trimright [join $out "  "]]
}
dict for {run text} $failures {
    puts "\n$run failed:\n    $text"
}
puts "\n$missed figures missed or not measured"
exit [expr {$missed > 0}]
