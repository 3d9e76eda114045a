# tdc_encoder through the stock flow on ihp-sg13g2, then timed at the slow and fast corners

namespace eval encoder_flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

# Report readers

proc encoder_flow::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc encoder_flow::number {path text} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$path: not a number '$text'"
    }
    return [expr {double($text)}]
}

# The detailed router logs a count after every iteration, and the last one
# must agree with the entries of its final report.
proc encoder_flow::route_violations {log report} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S*)} [read_text $log]]
    if {[llength $counts] == 0} {
        error "$log: no violation count from the detailed router"
    }
    set count [string trimright [lindex $counts end] .]
    if {![string is integer -strict $count] || $count < 0} {
        error "$log: violation count '$count' is not a count"
    }
    set entries [regexp -all -line {^\s*violation type:} [read_text $report]]
    if {$entries != $count} {
        error "$report lists $entries violations, $log counts $count"
    }
    return $count
}

# side is max (setup) or min (hold), as report_worst_slack prints it
proc encoder_flow::worst_slack {log side} {
    set text [read_text $log]
    set values [regexp -all -inline -line "^worst slack $side (.*)\$" $text]
    if {[llength $values] != 2} {
        error "$log: expected one 'worst slack $side' line, found [expr {[llength $values] / 2}]"
    }
    return [number $log [string trim [lindex $values 1]]]
}

proc encoder_flow::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to compare"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc encoder_flow::figure {name value} {
    puts "$name = [format %.6g $value]"
}

# Flow set-up

proc encoder_flow::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc encoder_flow::write_setup {work} {
    variable root
    variable corners
    set platform {$(PLATFORM_DIR)}

    # The platform's tracks miss the cells' grid, which slows the router.
    set tracks {}
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
    }
    append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
    append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
    write_file $work/make_tracks.tcl $tracks

    write_file $work/fastroute.tcl [join {
        {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
        {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
    } \n]\n

    # Port delays follow the built tree, so the SDC is read again before
    # the flow's setup and hold repair.
    write_file $work/post_cts.tcl [join {
        {set ::clock_tree_built 1}
        {source $::env(ENCODER_SDC)}
        {estimate_parasitics -placement}
        {repair_timing_helper}
        {detailed_placement}
    } \n]\n

    write_file $work/config.mk [join [list \
        "export DESIGN_NAME = tdc_encoder" \
        "export PLATFORM = ihp-sg13g2" \
        "export WORK_HOME = $work" \
        "export VERILOG_FILES = $root/rtl/tdc_encoder.sv" \
        "export SDC_FILE = $root/flow/tdc_encoder.sdc" \
        "export ENCODER_SDC = $root/flow/tdc_encoder.sdc" \
        "export SYNTH_HDL_FRONTEND = slang" \
        "" \
        "export CORE_UTILIZATION = 30" \
        "export PLACE_DENSITY = 0.60" \
        "export MAKE_TRACKS = $work/make_tracks.tcl" \
        "export FASTROUTE_TCL = $work/fastroute.tcl" \
        "" \
        "export CORNERS = slow fast" \
        "export SLOW_LIB_FILES = $platform/lib/[dict get $corners slow]" \
        "export FAST_LIB_FILES = $platform/lib/[dict get $corners fast]" \
        "export HOLD_SLACK_MARGIN = 0.05" \
        "" \
        "export CTS_CLUSTER_SIZE = 8" \
        "export CTS_BUF_DISTANCE = 100" \
        "export SKIP_CTS_REPAIR_TIMING = 1" \
        "export POST_CTS_TCL = $work/post_cts.tcl" \
        "" \
        "# no decaps in the fill, which goes in after detailed routing" \
        "export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8" \
    ] \n]\n
}

# One openroad session for each corner, on the routed design and its extraction
proc encoder_flow::write_timing {work results corner} {
    variable root
    variable corners
    set library $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $corners $corner]
    write_file $work/timing_$corner.tcl [join [list \
        [list read_liberty $library] \
        [list read_db $results/6_final.odb] \
        [list read_spef $results/6_final.spef] \
        {set ::clock_tree_built 1} \
        [list read_sdc $root/flow/tdc_encoder.sdc] \
        {set_propagated_clock [all_clocks]} \
        "# the SDC's port loads are timed only once the SPEF is read again" \
        [list read_spef $results/6_final.spef] \
        {if {![check_setup -verbose]} { error "check_setup: paths left unchecked" }} \
        {report_checks -path_delay max -format full_clock_expanded -digits 4} \
        {report_checks -path_delay min -format full_clock_expanded -digits 4} \
        {report_worst_slack -max -digits 4} \
        {report_worst_slack -min -digits 4} \
    ] \n]\n
}

proc encoder_flow::run {command log} {
    if {[catch {exec {*}$command >& $log}]} {
        set lines [split [string trimright [read_text $log]] \n]
        error "[lindex $command 0] failed, see $log:\n[join [lrange $lines end-15 end] \n]"
    }
}

proc encoder_flow::main {} {
    variable root
    variable corners
    if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not point at the flow"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work $root/build/flow
    }
    # The SDC's port helpers ship with the sign-off command, so they are found from it.
    set command [auto_execok signoff]
    if {$command eq ""} {
        error "the signoff command is not installed"
    }
    set helpers [file join [file dirname [file dirname [exec readlink -f [lindex $command 0]]]] sdc.tcl]
    if {![file readable $helpers]} {
        error "cannot read $helpers, the sign-off command's SDC helpers"
    }
    set ::env(SIGNOFF_SDC_TCL) $helpers

    set cores 2
    if {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne ""} {
        set cores $::env(NUM_CORES)
    }

    # fresh run
    file mkdir $work
    foreach folder {logs objects reports results} {
        file delete -force $work/$folder
    }
    write_setup $work

    set ::env(TMPDIR) /tmp
    set ::env(NUM_CORES) $cores
    set ::env(WORK_HOME) $work
    cd $work
    run [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$work/config.mk finish] $work/flow.log

    set tail ihp-sg13g2/tdc_encoder/base
    set results $work/results/$tail
    set violations [route_violations $work/logs/$tail/5_2_route.log $work/reports/$tail/5_route_drc.rpt]

    set setup {}
    set hold {}
    foreach corner [dict keys $corners] {
        write_timing $work $results $corner
        set log $work/timing_$corner.log
        run [list openroad -no_init -no_splash -exit $work/timing_$corner.tcl] $log
        lappend setup [worst_slack $log max]
        lappend hold [worst_slack $log min]
    }

    puts "route_violations = $violations"
    figure setup_slack_ns [worst $setup]
    figure hold_slack_ns [worst $hold]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {encoder_flow::main} message]} {
        puts stderr "encoder_flow: $message"
        exit 1
    }
}
