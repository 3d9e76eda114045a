# Datasheet curves from one signoff run of signoff/zaptimeamp.toml, drawn by gnuplot:
#   tclsh scripts/plots.tcl [RUN_FOLDER] [OUT_FOLDER]
# RUN_FOLDER defaults to build/signoff/zaptimeamp, OUT_FOLDER to doc.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts log_points.tcl]

set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff zaptimeamp]}]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root doc]}]
set corners {typ slow_hot slow_cold fast_cold}
set data [file join $root build plots]
file mkdir $data

proc run_log {bench corner name} {
    set path [file join $::run spec $bench $corner $name]
    if {![file readable $path]} {
        logpoints::fail "cannot read $path: plot from a whole signoff run"
    }
    return $path
}

proc write_data {name rows} {
    set path [file join $::data $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# amplifier transfer and its secant gain, from ta_transfer
foreach corner $corners {
    set points [logpoints::read_points [run_log ta_transfer $corner run.log] ta_point 2 missing]
    set tout [dict create]
    foreach point $points {
        dict set tout [expr {round([lindex $point 0])}] [lindex $point 1]
    }
    set gains {}
    foreach tin [lsort -integer [dict keys $tout]] {
        if {$tin > 0 && [dict exists $tout -$tin]} {
            lappend gains [list $tin [expr {([dict get $tout $tin] - [dict get $tout -$tin]) / (2.0 * $tin)}]]
        }
    }
    set transfer($corner) [write_data transfer_$corner.dat $points]
    set gain($corner) [write_data gain_$corner.dat $gains]
}

# code against Tin, from tdc_sweep
foreach corner $corners {
    set code($corner) [write_data code_$corner.dat \
        [logpoints::read_points [run_log tdc_sweep $corner run.log] tdc_point 2]]
}

# DNL of the model's code density, codes 1 to 14
foreach corner $corners {
    set counts [logpoints::read_points [run_log model $corner code_density.log] code_count 2]
    if {[llength $counts] != 16} {
        logpoints::fail "$corner: [llength $counts] code counts instead of 16"
    }
    set inner [lrange $counts 1 14]
    set total 0
    foreach point $inner {
        incr total [expr {int([lindex $point 1])}]
    }
    set average [expr {$total / 14.0}]
    set dnl($corner) [write_data dnl_$corner.dat \
        [lmap point $inner {list [expr {int([lindex $point 0])}] [expr {[lindex $point 1] / $average - 1}]}]]
}

proc series {files style} {
    set colours {typ #202020 slow_hot #d62728 slow_cold #1f77b4 fast_cold #ff7f0e}
    set parts {}
    foreach corner $::corners {
        lappend parts "'[dict get $files $corner]' $style lc rgb '[dict get $colours $corner]' title '[string map {_ { }} $corner]'"
    }
    return [join $parts ", "]
}

set script [file join $data plots.gp]
set channel [open $script w]
puts $channel "set terminal png size 640,420 font ',10'"
puts $channel "set grid"
puts $channel "set key left top"
puts $channel "set output '[file join $out amplifier_transfer.png]'"
puts $channel "set xlabel 'Tin (ps)'\nset ylabel 'Tout2 (ps)'"
puts $channel "set title 'Two-stage amplifier, extracted stages (ta\\_transfer)'"
puts $channel "plot [series [array get transfer] {with linespoints pt 7 ps 0.5}]"
puts $channel "set output '[file join $out amplifier_gain.png]'"
puts $channel "set key right bottom"
puts $channel "set xlabel '|Tin| (ps)'\nset ylabel 'secant gain (Tout(+T) - Tout(-T)) / 2T'"
puts $channel "set title 'Two-stage gain, extracted stages (ta\\_transfer)'"
puts $channel "plot [series [array get gain] {with linespoints pt 7 ps 0.5}]"
puts $channel "set output '[file join $out code_transfer.png]'"
puts $channel "set key left top"
puts $channel "set xlabel 'Tin (ps)'\nset ylabel 'code'\nset ytics 1\nset yrange \[-0.5:15.5\]"
puts $channel "set title 'Whole converter, extracted stages (tdc\\_sweep)'"
puts $channel "plot [series [array get code] {with steps}]"
puts $channel "set output '[file join $out model_dnl.png]'"
puts $channel "set key right top"
puts $channel "set xlabel 'code'\nset ylabel 'DNL (LSB)'\nset yrange \[-0.8:0.8\]\nset ytics 0.2\nset xtics 1"
puts $channel "set title 'Model DNL, code density (model bench)'"
puts $channel "plot [series [array get dnl] {with linespoints pt 7 ps 0.6}], 0.6 with lines dt 2 lc 'black' title 'limit', -0.6 with lines dt 2 lc 'black' notitle"
close $channel

if {[catch {exec gnuplot $script 2>@1} message]} {
    logpoints::fail "gnuplot failed: $message"
}
puts "wrote amplifier_transfer.png amplifier_gain.png code_transfer.png model_dnl.png in $out"
