# scripts/signoff_stand_in.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join tests cases stand_in]

# The configuration's include path is relative to the project root, as in signoff.
proc stand_in {run pending} {
    set status [catch {exec tclsh [file join $::root scripts signoff_stand_in.tcl] \
        [file join $::cases $run] [file join $::cases conv.toml] \
        [file join $::cases $pending] 2>@1} output]
    return [list [expr {$status ? [lindex $::errorCode 2] : 0}] $output]
}
cd $root

proc lines {output tag} {
    return [regexp -all -line -inline "^$tag .*\$" $output]
}

test stand-in-all-met {every row met or stretch and both faults caught: passes, four rows counted} -body {
    lassign [stand_in all_met pending_power] status output
    list $status [lines $output caught] [lines $output stand-in]
} -result {0 {{caught bug by spec:gain} {caught drawn_wrong by lvs}} {{stand-in conv: 4 rows, 0 not met and not pending; 2 faults, 0 not caught and not pending}}}

test stand-in-unmet-pending {a missed and an unmeasured row, both pending: passes and lists both} -body {
    lassign [stand_in two_unmet pending_both] status output
    list $status [lines $output open]
} -result {0 {{open power: missed on the schematic} {open kept: not measured}}}

test stand-in-unmeasured-not-pending {an unmeasured row that is not pending fails} -body {
    lassign [stand_in two_unmet pending_power] status output
    list $status [lines $output FAIL]
} -result {1 {{FAIL kept: not measured}}}

test stand-in-missed-not-pending {a missed row that is not pending fails, with the other row pending} -body {
    set path [file join $cases pending_kept]
    set channel [open $path w]
    puts $channel "conv:spec:kept     the bench does not run yet"
    close $channel
    lassign [stand_in two_unmet pending_kept] status output
    list $status [lines $output FAIL]
} -result {1 {{FAIL power: missed on the schematic}}}

test stand-in-glob {a pending key with * covers every row} -body {
    lindex [stand_in two_unmet pending_glob] 0
} -result 0

test stand-in-fault-escapes {a fault whose row passed fails} -body {
    lassign [stand_in bug_escapes pending_power] status output
    list $status [lines $output FAIL]
} -result {1 {{FAIL bug: not caught by spec:gain}}}

test stand-in-check-fault-escapes {a fault whose whole check passed fails} -body {
    lassign [stand_in lvs_escapes pending_power] status output
    list $status [lines $output FAIL]
} -result {1 {{FAIL drawn_wrong: not caught by lvs}}}

test stand-in-escape-pending {an escape listed as pending passes} -body {
    lassign [stand_in bug_escapes pending_escape] status output
    list $status [lines $output open]
} -result {0 {{open bug: not caught by spec:gain}}}

test stand-in-escape-tool {a tool row does not excuse an escape} -body {
    lindex [stand_in bug_escapes pending_tool] 0
} -result 1

test stand-in-row-absent {a row of the configuration missing from the table is an error} -body {
    lassign [stand_in row_absent pending_both] status output
    list $status [string match "*no row for wide*" $output]
} -result {2 1}

test stand-in-row-unknown {a table row that the configuration lacks is an error} -body {
    lindex [stand_in row_unknown pending_both] 0
} -result 2

test stand-in-garbled {a row without eight cells is an error} -body {
    lindex [stand_in garbled pending_both] 0
} -result 2

test stand-in-other-table {a table with another header is an error} -body {
    lindex [stand_in not_a_table pending_both] 0
} -result 2

test stand-in-no-table {a run without a table is an error} -body {
    lindex [stand_in no_table pending_both] 0
} -result 2

test stand-in-no-report {a fault without its report is an error} -body {
    lindex [stand_in no_report pending_both] 0
} -result 2

test stand-in-garbled-report {a report that is not JSON is an error} -body {
    lindex [stand_in garbled_report pending_both] 0
} -result 2

test stand-in-no-pending-file {a missing pending list is an error} -body {
    lindex [stand_in all_met no_such_pending] 0
} -result 2

cleanupTests
