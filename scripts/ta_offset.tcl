# Input-referred offset of the time amplifier from its ta_point sweep

source [file join [file dirname [info script]] log_points.tcl]

set path [logpoints::log_path $argv]
set points [logpoints::read_points $path ta_point 2]
if {[llength $points] < 2} {
    logpoints::fail "$path: [llength $points] ta_point lines, at least 2 needed"
}
set points [logpoints::sort_unique $points "ta_point Tin"]

# zero crossings
set crossings {}
for {set i 0} {$i < [llength $points]} {incr i} {
    lassign [lindex $points $i] tin tout
    if {$tout == 0.0} {
        lappend crossings $tin
        continue
    }
    if {$i + 1 < [llength $points]} {
        lassign [lindex $points $i+1] next_tin next_tout
        if {$tout * $next_tout < 0.0} {
            lappend crossings [expr {$tin - $tout * ($next_tin - $tin) / ($next_tout - $tout)}]
        }
    }
}

if {[llength $crossings] == 0} {
    logpoints::fail "$path: Tout does not change sign over the sweep"
}
if {[llength $crossings] > 1} {
    logpoints::fail "$path: Tout crosses zero [llength $crossings] times, at Tin = [join $crossings {, }] ps"
}
logpoints::figure offset_ps [lindex $crossings 0]
