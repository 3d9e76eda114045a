# scripts/logic_bench.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases logic_bench]
source [file join $root scripts logic_bench.tcl]

proc read_case {name figures} {
    logic_bench::read_figures [file join $::cases $name] $figures
}

# Stand-ins for iverilog and vvp: vvp prints a case log, and either can be made to fail.
set fake [file join $root build logic selftest]
file mkdir [file join $fake bin]
foreach {tool body} {
    iverilog {exit "${FAKE_COMPILE_STATUS:-0}"}
    vvp {cat "$FAKE_LOG"; exit "${FAKE_RUN_STATUS:-0}"}
} {
    set channel [open [file join $fake bin $tool] w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes [file join $fake bin $tool] -permissions 0755
}

proc run_fake {bench name {compile_status 0} {run_status 0}} {
    set environment [list PATH [file join $::fake bin]:$::env(PATH) \
        SIGNOFF_DIR [file join $::fake run] FAKE_LOG [file join $::cases $name] \
        FAKE_COMPILE_STATUS $compile_status FAKE_RUN_STATUS $run_status]
    set status [catch {exec env {*}[lmap {key value} $environment {string cat $key = $value}] \
        tclsh [file join $::root scripts logic_bench.tcl] {*}$bench \
        2> [file join $::fake stderr.txt]} output]
    return [list $status $output]
}

test read-good {a clean run reads its figures} -body {
    read_case bench_good.log {failures checks}
} -result {failures 0 checks 12352}

test read-failures {failed checks are read as printed} -body {
    dict get [read_case bench_failures.log {failures checks}] failures
} -result 7

test read-reset {the reset test's figures} -body {
    list [read_case reset_good.log {unknown_outputs samples}] \
        [dict get [read_case reset_unknown.log {unknown_outputs samples}] unknown_outputs]
} -result {{unknown_outputs 0 samples 163} 12}

test read-missing {a missing failures line fails} -body {
    read_case bench_missing.log {failures checks}
} -returnCodes error -match glob -result {*expected one 'failures = N' line, found 0}

test read-reset-missing {a missing unknown_outputs line fails} -body {
    read_case reset_missing.log {unknown_outputs samples}
} -returnCodes error -match glob -result {*expected one 'unknown_outputs = N' line, found 0}

test read-garbled {a garbled count fails} -body {
    read_case bench_garbled.log {failures checks}
} -returnCodes error -match glob -result {*failures '3x' is not a count}

test read-fraction {a fraction is not a count} -body {
    read_case bench_fraction.log {failures checks}
} -returnCodes error -match glob -result {*failures '0.5' is not a count}

test read-twice {a figure printed twice fails} -body {
    read_case bench_twice.log {failures checks}
} -returnCodes error -match glob -result {*found 2}

test read-unchecked {no checks is no pass} -body {
    read_case bench_unchecked.log {failures checks}
} -returnCodes error -match glob -result {*checks = 0, the bench checked nothing}

test read-fatal {a fatal message voids the figures} -body {
    read_case bench_fatal.log {failures checks}
} -returnCodes error -match glob -result {*bench_fatal.log:2: FATAL:*}

test read-error {an error message voids the figures} -body {
    read_case bench_error.log {failures checks}
} -returnCodes error -match glob -result {*bench_error.log:1: ERROR:*}

test read-unreadable {a missing log fails} -body {
    read_case no_such.log {failures checks}
} -returnCodes error -match glob -result {cannot read *}

test main-copies {figure lines go to stdout as printed} -body {
    run_fake encoder_bench bench_failures.log
} -result {0 {checks = 12352
failures = 7}}

test main-fatal {a fatal message makes the script fail} -body {
    lindex [run_fake encoder_bench bench_fatal.log] 0
} -result 1

test main-run-fails {a failed run fails, whatever it printed} -body {
    lindex [run_fake encoder_reset reset_good.log 0 1] 0
} -result 1

test main-compile-fails {a failed compilation fails} -body {
    lindex [run_fake encoder_bench bench_good.log 1 0] 0
} -result 1

test main-missing {a missing figure makes the script fail} -body {
    lindex [run_fake encoder_reset reset_missing.log] 0
} -result 1

test main-usage {an unknown bench fails} -body {
    lindex [run_fake no_such_bench bench_good.log] 0
} -result 1

cleanupTests
