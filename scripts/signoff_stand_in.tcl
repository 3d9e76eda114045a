# Stand-in for what signoff leaves unjudged when it stops part way through a configuration
# usage: tclsh signoff_stand_in.tcl RUN CONFIG PENDING (RUN is build/signoff/NAME)
#
# It judges nothing itself. From the table that signoff wrote (RUN/spec/table.md), every
# row of the configuration must be there, and a row whose status is not "met" (stretch rows
# aside) must have a pending key NAME:spec:ROW. From each planted fault's own run
# (RUN/faults/FAULT/run/report.json), the check or item that the fault names must have
# failed, or the fault must be pending as an escape (a pending reason that is not 'tool:').

package require json

proc fail {message} {
    puts stderr "spec_table: $message"
    exit 2
}

proc read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# [[spec]] or [[fault]] entries of a configuration and of the files it includes, each a
# dict of its string keys
proc entries {path kind} {
    set found {}
    set section ""
    foreach line [read_lines $path] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"$} $line -> included] && $section eq ""} {
            lappend found {*}[entries $included $kind]
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> section]} {
            if {$section eq $kind} {
                lappend found [dict create]
            }
            continue
        }
        if {[regexp {^\[} $line]} {
            set section "other"
            continue
        }
        if {$section ne $kind || ![regexp {^(\w+)\s*=\s*"(.*)"$} $line -> key value]} {
            continue
        }
        set entry [lindex $found end]
        dict set entry $key $value
        lset found end $entry
    }
    return $found
}

proc spec_rows {path} {
    set rows {}
    foreach entry [entries $path spec] {
        if {![dict exists $entry name]} {
            fail "$path: a \[\[spec\]\] entry has no name"
        }
        if {![dict exists $entry about]} {
            dict set entry about ""
        }
        lappend rows $entry
    }
    return $rows
}

# Planted faults: name (the patch's file name where none is given) and the check it fails
proc faults {path} {
    set found {}
    foreach entry [entries $path fault] {
        if {![dict exists $entry fails] || ![dict exists $entry patch]} {
            fail "$path: a \[\[fault\]\] entry lacks fails or patch"
        }
        set name [file rootname [file tail [dict get $entry patch]]]
        if {[dict exists $entry name]} {
            set name [dict get $entry name]
        }
        lappend found [list $name [dict get $entry fails]]
    }
    return $found
}

# Whether the fault's own run failed the check or check:item that it names
proc caught {report fails} {
    if {![file readable $report]} {
        fail "cannot read $report"
    }
    set channel [open $report r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} data] || ![dict exists $data checks]} {
        fail "$report: not a signoff report"
    }
    set item ""
    if {![regexp {^(\w+)(?::(.+))?$} $fails -> check item]} {
        fail "fails = '$fails' is neither CHECK nor CHECK:ITEM"
    }
    if {![dict exists $data checks $check status]} {
        fail "$report: no check $check"
    }
    if {$item eq ""} {
        return [expr {[dict get $data checks $check status] eq "fail"}]
    }
    foreach entry [dict get $data checks $check items] {
        if {[dict get $entry name] eq $item} {
            return [expr {[dict get $entry status] eq "fail"}]
        }
    }
    fail "$report: check $check has no item $item"
}

# table rows: title and status
proc table_rows {path} {
    set rows {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set cells [lrange [split $line |] 1 end-1]
        if {[llength $cells] != 8 || [string index $line 0] ne "|" || [string index $line end] ne "|"} {
            fail "$path:$number: not a row of eight cells: $line"
        }
        set title [string trim [lindex $cells 0]]
        if {$number == 1} {
            if {$title ne "Row" || [string trim [lindex $cells 7]] ne "Status"} {
                fail "$path:1: not the header of a sign-off table"
            }
            continue
        }
        if {$number == 2} {
            continue
        }
        lappend rows [list $title [string trim [lindex $cells 7]]]
    }
    if {$number < 2} {
        fail "$path: no table"
    }
    return $rows
}

# pending rows: key and reason
proc pending_rows {path} {
    set rows {}
    foreach line [read_lines $path] {
        if {[regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            lappend rows [list $key $reason]
        }
    }
    return $rows
}

# the reason of the first pending row whose key covers the item, or -1
proc pending_reason {rows item} {
    foreach row $rows {
        lassign $row key reason
        if {[string match $key $item]} {
            return $reason
        }
    }
    return -1
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh [file tail $argv0] RUN CONFIG PENDING"
    exit 2
}
lassign $argv run config pending
set name [file rootname [file tail $config]]
set table [file join $run spec table.md]
set specs [spec_rows $config]
set pending_list [pending_rows $pending]

set titles [dict create]
foreach row $specs {
    set title [dict get $row about]
    if {$title eq ""} {
        set title [dict get $row name]
    }
    dict set titles $title [dict get $row name]
}

set seen {}
set missed 0
foreach row [table_rows $table] {
    lassign $row title status
    if {![dict exists $titles $title]} {
        fail "$table: row '$title' is not a row of $config"
    }
    set row_name [dict get $titles $title]
    lappend seen $row_name
    if {[string match "met*" $status] || [string match "*(stretch)" $status]} {
        continue
    }
    if {[pending_reason $pending_list "$name:spec:$row_name"] ne -1} {
        puts "open $row_name: $status"
    } else {
        puts "FAIL $row_name: $status"
        incr missed
    }
}
foreach row $specs {
    if {[dict get $row name] ni $seen} {
        fail "$table: no row for [dict get $row name]"
    }
}

set escaped 0
set planted [faults $config]
foreach fault $planted {
    lassign $fault fault_name fails
    if {[caught [file join $run faults $fault_name run report.json] $fails]} {
        puts "caught $fault_name by $fails"
        continue
    }
    set reason [pending_reason $pending_list "$name:faults:$fault_name"]
    if {$reason ne -1 && ![string match "tool:*" $reason]} {
        puts "open $fault_name: not caught by $fails"
    } else {
        puts "FAIL $fault_name: not caught by $fails"
        incr escaped
    }
}
puts "stand-in $name: [llength $seen] rows, $missed not met and not pending;\
    [llength $planted] faults, $escaped not caught and not pending"
exit [expr {$missed + $escaped > 0}]
