# Stand-in ngspice for bench tests
# Sourced by test files. A case folder holds what the stand-in in
# tests/cases/standin replays for each kind of deck.

namespace eval ::standin {
    variable program [file join [file dirname [file normalize [info script]]] cases standin]
}

# Write a binary rawfile of real vectors, the first one the scale
# Voltages are named v(NODE) and currents i(SOURCE), as ngspice writes them.
proc ::standin::rawfile {path title plot names rows} {
    set header [list "Title: * $title" "Date: none" "Plotname: $plot" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: [llength $rows]" "Variables:"]
    set index 0
    foreach name $names {
        if {$name eq "time"} {
            set type time
        } elseif {[string match i(* $name]} {
            set type current
        } else {
            set type voltage
            set name v($name)
        }
        lappend header "\t$index\t$name\t$type"
        incr index
    }
    lappend header Binary: ""
    set data ""
    foreach row $rows {
        if {[llength $row] != [llength $names]} {
            error "a row of [llength $row] values for [llength $names] vectors"
        }
        append data [binary format q* $row]
    }
    set channel [open $path wb]
    puts -nonewline $channel [join $header \n]
    puts -nonewline $channel $data
    close $channel
}

# Make an empty case folder
proc ::standin::case {path} {
    file delete -force $path
    file mkdir $path
    return $path
}

# Run a bench at tt as signoff does, with the stand-in first on PATH
# The run folder is CASE/run. Returns the exit code, the output and the
# kinds of deck that the stand-in answered.
proc ::standin::bench {case script netlist} {
    variable program
    set folder [file join $case run]
    file mkdir $folder
    set saved [array get ::env SIGNOFF_*]
    set path $::env(PATH)
    array set ::env [list SIGNOFF_CORNER tt SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $case header.spice] \
        SIGNOFF_NETLIST $netlist SIGNOFF_SEED "" PATH $program:$path STANDIN_CASE $case]
    try {
        set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
        set ::env(PATH) $path
        unset ::env(STANDIN_CASE)
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output [calls $case]]
}

# Kinds of deck that the stand-in was called for, in order
proc ::standin::calls {case} {
    set path [file join $case calls.txt]
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regexp -all -inline {\S+} $text]
}
