# scripts/spice_run.tcl with a stand-in for ngspice

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice_run.tcl]

# A folder on PATH whose ngspice prints the deck's first line, or what the deck asks for:
# "exit N" ends with status N, "say TEXT" prints TEXT, "sleep S" waits S seconds first.
set bin [makeDirectory fake_bin]
set fake [file join $bin ngspice]
set channel [open $fake w]
puts $channel {#!/bin/sh
deck="$2"
[ -r "$deck" ] || { echo "$deck: No such file or directory"; exit 1; }
while read -r word rest; do
    case "$word" in
        sleep) sleep "$rest" ;;
        say) echo "$rest" ;;
        exit) exit "$rest" ;;
    esac
done < "$deck"
exit 0}
close $channel
file attributes $fake -permissions 0755
set env(PATH) "$bin:$env(PATH)"

proc deck {name lines} {
    set folder [makeDirectory run_$name]
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

test run-output {a clean run returns what ngspice printed} -body {
    string trim [spice::run [deck clean {{say point 1 2.5}}] clean.sp]
} -result {point 1 2.5}

test run-status {a non-zero exit fails} -body {
    list [catch {spice::run [deck status {{say point 1} {exit 3}}] status.sp} message] \
        [string match {ngspice failed on status.sp (exit status '3')*} $message]
} -result {1 1}

test run-error-line {an error line fails even with a zero exit} -body {
    list [catch {spice::run [deck error {{say Error: no such vector a2}}] error.sp} message] \
        [string match {ngspice reported 'Error: no such vector a2'*} $message]
} -result {1 1}

test run-missing-measure {a measure that finds no edge is left to the caller} -body {
    string trim [spice::run [deck measure {{say Error: measure t_a2 failed}}] measure.sp]
} -result {Error: measure t_a2 failed}

test run-no-deck {a deck that is not there fails} -body {
    set folder [makeDirectory run_none]
    list [catch {spice::run $folder none.sp} message] [string match {ngspice failed*} $message]
} -result {1 1}

test side-by-side {two runs started together both return their own output, slow one first} -body {
    set slow [spice::start [deck slow {{sleep 1} {say slow done}}] slow.sp]
    set fast [spice::start [deck fast {{say fast done}}] fast.sp]
    list [string trim [spice::finish $slow]] [string trim [spice::finish $fast]]
} -result {{slow done} {fast done}}

test side-by-side-order {the finished order does not swap outputs} -body {
    set slow [spice::start [deck slow2 {{sleep 1} {say slow done}}] slow2.sp]
    set fast [spice::start [deck fast2 {{say fast done}}] fast2.sp]
    list [string trim [spice::finish $fast]] [string trim [spice::finish $slow]]
} -result {{fast done} {slow done}}

test stop-all {stop_all ends a run that is still going} -body {
    set handle [spice::start [deck long {{sleep 30} {say too late}}] long.sp]
    after 200
    spice::stop_all
    set pid [lindex $handle 2]
    after 300
    catch {exec kill -0 $pid}
} -result 1

test run-no-folder {a run folder that is not there fails, and does not wait} -body {
    list [catch {spice::run [file join [temporaryDirectory] no_such_folder] none.sp} message] \
        [string match {no run folder *no_such_folder for none.sp} $message]
} -result {1 1}

test killed {a run whose wrapper is killed fails, and does not wait} -body {
    set handle [spice::start [deck killed {{sleep 30} {say too late}}] killed.sp]
    after 200
    exec kill -9 [lindex $handle 2]
    set result [list [catch {spice::finish $handle} message] \
        [string match {ngspice run of killed.sp ended without an exit status*} $message]]
    catch {exec pkill -f killed.sp}
    set result
} -result {1 1}

cleanupTests
