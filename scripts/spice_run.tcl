# ngspice runs inside a command bench, shared by the model bench's parts

namespace eval spice {
    variable running {}
}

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

# Starts one deck in batch mode in its own folder, in the background, and returns a
# handle for spice::finish. The exit status is written to a file of its own once
# ngspice has ended, so the caller can wait for several runs at once. The runs take a
# lower priority: in a whole sign-off they share the machine with the converter benches,
# whose longest run sets the sign-off's length, and they have several runs to fill the
# cores that those leave.
proc spice::start {folder deck} {
    variable running
    if {![file isdirectory $folder]} {
        error "no run folder $folder for $deck"
    }
    set name [file rootname [file tail $deck]]
    set status [file join [file normalize $folder] $name.status]
    file delete -force $status $status.part
    set pid [exec sh -c {(cd "$1" && exec nice -n 10 ngspice -b "$2" > "$3.log" 2>&1); echo $? > "$4.part"; mv "$4.part" "$4"} \
        sh $folder [file tail $deck] $name $status &]
    lappend running $pid
    return [list $folder $deck $pid]
}

# True while the process pid has not ended; a zombie has ended.
proc spice::alive {pid} {
    if {[catch {open /proc/$pid/stat r} channel]} {
        return 0
    }
    set stat [read $channel]
    close $channel
    return [expr {![regexp {\) Z } $stat]}]
}

# Waits for a run that spice::start began and returns its output. Any ngspice error
# voids the run, as it does in signoff's own benches, except a measure that finds no
# edge: the decks preset each time to -1 and the caller decides whether that
# conversion may miss.
proc spice::finish {handle} {
    variable running
    lassign $handle folder deck pid
    set name [file rootname [file tail $deck]]
    set status [file join [file normalize $folder] $name.status]
    set log [file join $folder $name.log]
    while {![file exists $status]} {
        if {![alive $pid] && ![file exists $status]} {
            set running [lsearch -all -inline -not -exact $running $pid]
            error "ngspice run of $deck ended without an exit status, see $log"
        }
        after 250
    }
    set running [lsearch -all -inline -not -exact $running $pid]
    set channel [open $status r]
    set code [string trim [read $channel]]
    close $channel
    set text {}
    if {[file readable $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {$code ne "0"} {
        error "ngspice failed on $deck (exit status '$code'), see $log"
    }
    set checked [join [lsearch -all -inline -not -regexp [split $text \n] {^Error: measure }] \n]
    foreach pattern {{^Error} {error:} {Transient op failed} {timestep too small}
            {simulation\(s\) aborted} {doAnalyses: }} {
        if {[regexp -line -nocase -- "^.*(?:$pattern).*\$" $checked line]} {
            error "ngspice reported '$line' on $deck, see $log"
        }
    }
    return $text
}

# Runs one deck and returns its output.
proc spice::run {folder deck} {
    return [finish [start $folder $deck]]
}

# Ends every run still going, after an error elsewhere in the bench.
proc spice::stop_all {} {
    variable running
    foreach pid $running {
        catch {exec pkill -P $pid}
        catch {exec kill $pid}
    }
    set running {}
}
