# scripts/model_bench.tcl, its reading and figures without a simulator

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
set argv0 [info script]
source [file join $root scripts model_bench.tcl]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# stage table points: nominal tin tout delay over under
proc law_points {offset gain inputs} {
    set points {}
    foreach tin $inputs {
        set over [expr {$tin > $offset}]
        set under [expr {$tin < -$offset}]
        set tout [expr {$over || $under ? {} : $gain * $tin}]
        lappend points [list $tin [expr {$tin + 0.5}] $tout 100.0 $over $under]
    }
    return $points
}

# rows

test rows-read {rows in order, numbers kept} -body {
    model::rows [read_case rows_good.log] front_end_point 3 3
} -result {{1e-9 2e-9 -1} {5e-9 6.5e-9 1} {9e-9 8e-9 0}}

test rows-missing {a conversion without its row fails} -body {
    model::rows [read_case rows_good.log] front_end_point 3 4
} -returnCodes error -match glob -result {*3 rows for 4 conversions}

test rows-garbled {a value that is not a number fails} -body {
    model::rows [read_case rows_garbled.log] front_end_point 3 3
} -returnCodes error -match glob -result {not a number*}

test rows-short {a short row fails} -body {
    model::rows "front_end_point 0 1 2" front_end_point 3 1
} -returnCodes error -match glob -result {expected 3 values*}

test rows-order {a repeated conversion fails} -body {
    model::rows "front_end_point 0 1 2 3\nfront_end_point 0 1 2 3" front_end_point 3 2
} -returnCodes error -match glob -result {conversion 0 out of order*}

# stage tables

test stage-table-law {table, and the flag limits midway between the grid points} -body {
    set stage [model::stage_table [law_points 40 5.0 {-60 -45 -36 -10 -2 0 2 10 36 45 60}] 15]
    list [llength [dict get $stage table]] [lindex [dict get $stage table] 0] \
        [dict get $stage over] [dict get $stage under]
} -result {7 {-35.5 -180.0 100.0} 41.0 -40.0}

test stage-table-order {points listed in any order give the same table} -body {
    set inputs {-60 -45 -36 -10 -2 0 2 10 36 45 60}
    string equal [model::stage_table [law_points 40 5.0 $inputs] 15] \
        [model::stage_table [law_points 40 5.0 [lreverse $inputs]] 15]
} -result 1

test stage-table-asymmetric {over and under limits are not swapped} -body {
    set points [law_points 40 5.0 {-60 -45 -36 -10 0 10 20 30 36}]
    lappend points {60 60.5 {} 100.0 1 0}
    set stage [model::stage_table $points 15]
    list [dict get $stage over] [dict get $stage under]
} -result {48.5 -40.0}

test stage-table-undecided {no decision inside the decided range fails} -body {
    set points [law_points 40 5.0 {-60 -45 -10 0 10 45 60}]
    lappend points {5 5.5 {} {} 0 0}
    model::stage_table $points 15
} -returnCodes error -match glob -result {no decision at Tin = 5 ps}

test stage-table-no-flag {a flag the grid never reaches sits at twice the widest input} -body {
    set stage [model::stage_table [law_points 400 5.0 {-60 -45 -10 0 10 45 60}] 15]
    list [dict get $stage over] [dict get $stage under]
} -result {121.0 -121.0}

test stage-table-flag-inside {a flag inside the clear range fails} -body {
    set points [law_points 40 5.0 {-60 -45 -10 0 10 30 45 60}]
    lappend points {20 20.5 {} 100.0 1 0}
    model::stage_table $points 15
} -returnCodes error -match glob -result {flags not monotonic*}

test stage-table-both-flags {both flags at once fail} -body {
    set points [law_points 40 5.0 {-60 -45 -10 0 10 45 60}]
    lappend points {50 50.5 {} 100.0 1 1}
    model::stage_table $points 15
} -returnCodes error -match glob -result {both flags*}

test zero-crossing {offset of a shifted line, read between points} -body {
    format %.3f [model::zero_crossing {{-4.0 -26.0} {-1.0 -8.0} {2.0 10.0} {5.0 28.0}}]
} -result 0.333

test zero-crossing-none {a transfer that stays on one side fails} -body {
    model::zero_crossing {{-4.0 3.0} {2.0 10.0}}
} -returnCodes error -match glob -result {*does not cross zero}

# code density

test counts-read {sixteen counts in code order} -body {
    model::code_counts [read_case density_flat.log]
} -result {100 200 200 200 200 200 200 200 200 200 200 200 200 200 200 100}

test counts-missing {a code without its count fails} -body {
    model::code_counts [string map {"code_count 7 200\n" ""} [read_case density_flat.log]]
} -returnCodes error -match glob -result {15 code counts*}

test counts-garbled {a count that is not an integer fails} -body {
    model::code_counts [string map {"code_count 7 200" "code_count 7 2x0"} [read_case density_flat.log]]
} -returnCodes error -match glob -result {bad code count line*}

test counts-twice {a code counted twice fails} -body {
    model::code_counts "[read_case density_flat.log]\ncode_count 3 5"
} -returnCodes error -match glob -result {code 3 counted twice}

test dnl-flat {equal inner codes read zero DNL} -body {
    lrange [model::dnl [model::code_counts [read_case density_flat.log]]] 0 1
} -result {0.0 0.0}

test dnl-wide {one code 1.5 wide: +0.5, the others -1/27 (of 14 codes, mean 1+0.5/14)} -body {
    set counts [lrepeat 16 1000]
    lset counts 6 1500
    lassign [model::dnl $counts] magnitude signed
    list [format %.4f $magnitude] [format %.4f $signed] [format %.4f [expr {1500 / (14500 / 14.0) - 1}]]
} -result {0.4483 0.4483 0.4483}

test dnl-narrow {a narrow code keeps its sign, whichever code comes first} -body {
    set counts [lrepeat 16 1000]
    lset counts 3 400
    lset counts 9 1300
    set first [lindex [model::dnl $counts] 1]
    lset counts 3 1300
    lset counts 9 400
    list [format %.4f $first] [format %.4f [lindex [model::dnl $counts] 1]]
} -result {-0.5912 -0.5912}

test dnl-error {three sigma of the fullest code, in LSB} -body {
    set counts [lrepeat 16 400]
    format %.4f [lindex [model::dnl $counts] 2]
} -result 0.1500

test dnl-uncovered {a range that misses code 0 or 15 fails} -body {
    set counts [lrepeat 16 1000]
    lset counts 15 0
    model::dnl $counts
} -returnCodes error -match glob -result {*does not cover*}

# gain against the transistors

test gain-equal {equal secant gains read 0 %} -body {
    set table [dict create 2 {2.0 64.0} -2 {-2.0 -64.0}]
    model::gain_error $table $table {2}
} -result 0.0

test gain-error-sign {model 10 % high, then 20 % low at another Tin: the worst is kept with its sign} -body {
    set transistors [dict create 2 {2.0 64.0} -2 {-2.0 -64.0} 10 {10.0 320.0} -10 {-10.0 -320.0}]
    set model [dict create 2 {2.0 70.4} -2 {-2.0 -70.4} 10 {10.0 256.0} -10 {-10.0 -256.0}]
    set first [format %.3f [model::gain_error $model $transistors {2 10}]]
    set second [format %.3f [model::gain_error $model $transistors {10 2}]]
    list $first $second
} -result {-20.000 -20.000}

test gain-measured-tin {the transistors' measured Tin sets their slope} -body {
    set transistors [dict create 5 {5.5 160.0} -5 {-4.5 -160.0}]
    set model [dict create 5 {5.0 160.0} -5 {-5.0 -160.0}]
    format %.3f [model::gain_error $model $transistors {5}]
} -result 0.000

test gain-swapped {points whose Tin are swapped fail} -body {
    set transistors [dict create 5 {-5.0 -160.0} -5 {5.0 160.0}]
    model::gain_error $transistors $transistors {5}
} -returnCodes error -match glob -result {*not above*}

test gain-missing {a missing point fails} -body {
    model::gain_error [dict create 5 {5.0 1.0}] [dict create 5 {5.0 1.0}] {5}
} -returnCodes error -match glob -result {*no point at Tin = -5 ps}

test model-points {model points read, and a missing one fails} -body {
    set text "model_point 2.0000 60.7\nmodel_point -2.0000 -60.7"
    list [dict get [model::model_points $text {2 -2}] 2.0] \
        [catch {model::model_points $text {2 -2 5}}]
} -result {60.7 1}

cleanupTests
