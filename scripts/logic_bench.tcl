# Icarus logic benches of the encoder inside the converter model

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # figures of each bench, the count of what was checked last
    variable benches {
        encoder_bench {failures checks}
        encoder_reset {unknown_outputs samples}
    }
}

proc logic_bench::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Each figure must be printed exactly once as a whole count, and the last one (what was
# checked) must not be zero. An error or fatal message anywhere voids the run.
proc logic_bench::read_figures {path names} {
    set text [read_text $path]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*(vvp\s+)?(error|fatal)\M} $line] || [string match {*$fatal*} $line]} {
            error "$path:$number: $line"
        }
    }

    set figures [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (.*)\$" $text]
        if {[llength $values] != 2} {
            error "$path: expected one '$name = N' line, found [expr {[llength $values] / 2}]"
        }
        set value [string trim [lindex $values 1]]
        if {![regexp {^[0-9]+$} $value]} {
            error "$path: $name '$value' is not a count"
        }
        dict set figures $name [scan $value %d]
    }
    if {[dict get $figures [lindex $names end]] == 0} {
        error "$path: [lindex $names end] = 0, the bench checked nothing"
    }
    return $figures
}

proc logic_bench::run {command log} {
    if {[catch {exec {*}$command >& $log}]} {
        set lines [split [string trimright [read_text $log]] \n]
        error "[lindex $command 0] failed, see $log:\n[join [lrange $lines end-15 end] \n]"
    }
}

proc logic_bench::main {arguments} {
    variable root
    variable benches
    set name [lindex $arguments 0]
    if {[llength $arguments] != 1 || ![dict exists $benches $name]} {
        error "usage: tclsh scripts/logic_bench.tcl [join [dict keys $benches] |]"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work $root/build/logic/$name
    }
    file mkdir $work
    foreach old [list $work/ideal.params $work/$name.vvp $work/$name.log] {
        file delete -force $old
    }

    if {[catch {exec [info nameofexecutable] $root/benches/model/ideal_params.tcl \
            > $work/ideal.params 2> $work/params.log} message]} {
        error "ideal_params.tcl failed: $message"
    }
    run [list iverilog -g2012 -Wall -s $name -DPARAMETER_FILE="$work/ideal.params" \
        -o $work/$name.vvp $root/benches/encoder/$name.sv $root/model/zaptimeamp_model.sv \
        $root/rtl/tdc_encoder.sv] $work/compile.log
    run [list vvp -n $work/$name.vvp] $work/$name.log

    # figure lines to stdout in their own order, the bench's other lines to stderr
    set figures [read_figures $work/$name.log [dict get $benches $name]]
    foreach line [split [string trimright [read_text $work/$name.log]] \n] {
        if {[regexp {^(\w+) = } $line -> figure] && [dict exists $figures $figure]} {
            puts $line
        } else {
            puts stderr $line
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::main $argv} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
