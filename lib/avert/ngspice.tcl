# ngspice runs
package provide avert::ngspice 0.1

namespace eval ::avert::ngspice {
    variable init {set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
}
    variable timer /usr/bin/time
}

# Check that the programs exist
proc ::avert::ngspice::check {} {
    variable timer
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![file executable $timer]} {
        error "$timer is not installed (Debian package time); it measures each deck's CPU time"
    }
}

# Write a deck into its own run folder with the .spiceinit that signoff uses
proc ::avert::ngspice::prepare {folder text} {
    variable init
    file delete -force -- $folder
    file mkdir $folder
    foreach {name content} [list .spiceinit $init run.sp $text] {
        set channel [open [file join $folder $name] w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $content
        close $channel
    }
}

# Run prepared folders side by side, at most jobs at once
# Each finished run calls report with the folder, its result dict and the
# count done so far. The result holds status (ok or failed), message,
# cpu (s) and memory (MB).
proc ::avert::ngspice::run_all {folders jobs report} {
    variable state
    variable timer
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs '$jobs' is not a positive integer"
    }
    array unset state
    set state(waiting) $folders
    set state(running) 0
    set state(done) 0
    set state(total) [llength $folders]
    set state(report) $report
    set state(results) [dict create]
    set state(finished) 0
    if {$state(total) == 0} {
        return {}
    }
    set here [pwd]
    while {$state(running) < $jobs && [llength $state(waiting)]} {
        start $here
    }
    while {!$state(finished)} {
        vwait ::avert::ngspice::state(finished)
    }
    return $state(results)
}

# Start the next waiting folder
proc ::avert::ngspice::start {here} {
    variable state
    variable timer
    set state(waiting) [lassign $state(waiting) folder]
    incr state(running)
    cd $folder
    try {
        set channel [open |[list $timer -f "%U %S %M" -o time.txt \
                                 sh -c {exec ngspice -b run.sp >run.log 2>&1} 2>@1] r]
    } on error {message} {
        cd $here
        finish $here $folder "" $message
        return
    }
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::avert::ngspice::readable $here $folder $channel]
}

# Drain a run's channel and finish it at its end
proc ::avert::ngspice::readable {here folder channel} {
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set message ""
    if {[catch {close $channel} problem]} {
        set message "ngspice failed: [last_line [file join $folder run.log] $problem]"
    }
    finish $here $folder $channel $message
}

# Record one result and start the next run
proc ::avert::ngspice::finish {here folder channel message} {
    variable state
    incr state(running) -1
    incr state(done)
    set result [dict create status ok message "" cpu "" memory ""]
    set timing [file join $folder time.txt]
    if {$message eq "" && [file exists $timing]} {
        set channel [open $timing r]
        set words [regexp -all -inline {\S+} [read $channel]]
        close $channel
        lassign [lrange $words end-2 end] user system memory
        if {[string is double -strict $user] && [string is double -strict $system] \
                && [string is integer -strict $memory]} {
            dict set result cpu [expr {$user + $system}]
            dict set result memory [expr {$memory / 1024.0}]
        } else {
            set message "can't read the CPU time in $timing"
        }
    } elseif {$message eq ""} {
        set message "no CPU time was written to $timing"
    }
    if {$message ne ""} {
        dict set result status failed
        dict set result message $message
    }
    dict set state(results) $folder $result
    {*}$state(report) $folder $result $state(done) $state(total)
    if {[llength $state(waiting)]} {
        start $here
    } elseif {$state(running) == 0} {
        set state(finished) 1
    }
}

# Read printed 'name = value' lines of a run's log for the given names
proc ::avert::ngspice::values {folder names} {
    set log [file join $folder run.log]
    if {[catch {open $log r} channel]} {
        error "no log in $folder: $channel"
    }
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "[file join $folder run.sp] printed no value for $name (see $log)"
        }
        set value [dict get $found $key]
        if {![number $value]} {
            error "[file join $folder run.sp] printed '$value' for $name, not a number"
        }
        lappend result $value
    }
    return $result
}

# Read a wrdata table with a header row, checking its row count
proc ::avert::ngspice::table {folder name columns rows} {
    set path [file join $folder $name]
    if {[catch {open $path r} channel]} {
        error "[file join $folder run.sp] wrote no table $name (see [file join $folder run.log])"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set indices {}
    foreach column $columns {
        set index [lsearch -exact $header [string tolower $column]]
        if {$index < 0} {
            error "$path has no column $column"
        }
        lappend indices $index
    }
    set result {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            error "$path: a row has [llength $words] values for [llength $header] columns"
        }
        set row {}
        foreach index $indices {
            set value [lindex $words $index]
            if {![number $value]} {
                error "$path: '$value' is not a number"
            }
            lappend row $value
        }
        lappend result $row
    }
    if {[llength $result] != $rows} {
        error "$path has [llength $result] rows, expected $rows"
    }
    return $result
}

# A finite number; Tcl reads nan and inf as doubles
proc ::avert::ngspice::number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Last line of a log that says something, or a fallback
proc ::avert::ngspice::last_line {path fallback} {
    if {[catch {open $path r} channel]} {
        return $fallback
    }
    set lines [split [read $channel] \n]
    close $channel
    foreach line [lreverse $lines] {
        set line [string trim $line]
        if {$line ne "" && ![string match "Note:*" $line]} {
            return $line
        }
    }
    return $fallback
}
