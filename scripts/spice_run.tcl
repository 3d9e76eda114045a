# ngspice runs inside a command bench, shared by the model bench's parts

namespace eval spice {}

# The command bench runs outside signoff's own simulation folder, so every
# run folder gets the kit's device libraries and one solver thread itself.
proc spice::init {folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set numdgt=10"
    foreach library {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi $library.osdi]
        if {![file readable $path]} {
            close $channel
            error "cannot read $path"
        }
        puts $channel "osdi $path"
    }
    close $channel
}

# The header and netlist of the corner, as signoff gives them to a command
proc spice::corner_files {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "$name is not set or not readable"
        }
    }
    return [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
}

# Runs one deck in batch mode in its own folder and returns its output.
# Any ngspice error voids the run, as it does in signoff's own benches, except a
# measure that finds no edge: the decks preset each time to -1 and the caller
# decides whether that conversion may miss.
proc spice::run {folder deck} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder \
        [file tail $deck] > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck ($message), see $log"
    }
    set checked [join [lsearch -all -inline -not -regexp [split $text \n] {^Error: measure }] \n]
    foreach pattern {{^Error} {error:} {Transient op failed} {timestep too small}
            {simulation\(s\) aborted} {doAnalyses: }} {
        if {[regexp -line -nocase -- $pattern $checked line]} {
            error "ngspice reported '$line' on $deck, see $log"
        }
    }
    return $text
}
