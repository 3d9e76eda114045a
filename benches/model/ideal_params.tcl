# Model parameters from the ideal vernier law, for the logic benches and tests, on stdout

proc stage {channel name offset tau inputs} {
    foreach tin $inputs {
        set x [expr {double($tin) / $offset}]
        set tout [expr {$tau * log((1 + $x) / (1 - $x)) - $tin}]
        set delay [expr {150 + $tau * log(1 / (1 - abs($x)))}]
        puts $channel [format "%s_point %8.3f %9.3f %8.3f" $name $tin $tout $delay]
    }
    puts $channel [format "%s_over_ps %.3f" $name [expr {0.95 * $offset}]]
    puts $channel [format "%s_under_ps %.3f" $name [expr {-0.95 * $offset}]]
}

set channel stdout
puts $channel "# ideal vernier law: stage 1 Tv 40 ps tau 130 ps, stage 2 Tv 160 ps tau 520 ps, 38 ps taps"
puts $channel "# written by benches/model/ideal_params.tcl"
puts $channel "offset_ps 0.0"
puts $channel "pair_delay_ps 60.0"
stage $channel stage1 40.0 130.0 {-36 -30 -25 -20 -16 -13 -10 -8 -6 -4 -2 -1 0 1 2 4 6 8 10 13 16 20 25 30 36}
stage $channel stage2 160.0 520.0 {-150 -130 -110 -90 -70 -55 -40 -30 -20 -10 -5 0 5 10 20 30 40 55 70 90 110 130 150}
for {set k 1} {$k <= 15} {incr k} {
    puts $channel [format "threshold %d %.1f" $k [expr {($k - 8.5) * 38.0}]]
}
puts $channel "quantizer_delay_ps 250.0"
puts $channel "reset_ps 500.0"
