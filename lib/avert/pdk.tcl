# Kit model header
package provide avert::pdk 0.1

namespace eval ::avert::pdk {
    namespace export header
    variable processes {tt ss ff sf fs}
    variable passives {typical high low}
    variable keys {name process temp res cap vdd kit mismatch}
}

# Return the ngspice header lines for one corner
proc ::avert::pdk::header {corner} {
    variable processes
    variable passives
    variable keys

    # Check the corner
    if {![string is list $corner] || [llength $corner] % 2} {
        error "corner '$corner' is not a dict"
    }
    foreach key [dict keys $corner] {
        if {$key ni $keys} {
            error "unknown corner key '$key' (known: [join $keys {, }])"
        }
    }
    foreach key {process temp} {
        if {![dict exists $corner $key]} {
            error "corner has no $key"
        }
    }
    set process [dict get $corner process]
    if {$process ni $processes} {
        error "unknown process '$process' (known: [join $processes {, }])"
    }
    set temp [dict get $corner temp]
    if {![string is double -strict $temp]} {
        error "temperature '$temp' is not a number"
    }
    foreach key {res cap} {
        set $key typical
        if {[dict exists $corner $key]} {
            set $key [dict get $corner $key]
        }
        if {[set $key] ni $passives} {
            error "unknown $key corner '[set $key]' (known: [join $passives {, }])"
        }
    }

    # Find the kit library
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit sky130A
    if {[dict exists $corner kit]} {
        set kit [dict get $corner kit]
    }
    set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "kit library $library does not exist"
    }

    # Write out the section's own lines
    set section $process
    if {[dict exists $corner mismatch]} {
        set mismatch [dict get $corner mismatch]
        if {$mismatch ni {0 1}} {
            error "mismatch '$mismatch' is not 0 or 1"
        }
        if {$mismatch} {
            set section ${process}_mm
        }
    }
    set lines [section $library $section]

    # Swap in the passive corner
    # The kit pairs its passive corners with typical transistors only, so
    # the process section's nominal resistor and capacitor files are replaced.
    if {$res ne "typical" || $cap ne "typical"} {
        set resfile [expr {$res eq "typical" ? "nom" : $res}]
        set capfile [expr {$cap eq "typical" ? "nom" : $cap}]
        set map [list parameters_res_nom parameters_res_$resfile \
                     parameters_cap_nom parameters_cap_$capfile \
                     res_typical__cap_typical res_${res}__cap_$cap]
        set swapped [string map $map $lines]
        if {$swapped eq $lines} {
            error "section $process of $library names no passive corner to replace"
        }
        set lines $swapped
    }

    # Check every named file
    foreach line $lines {
        if {[lindex $line 0] eq ".include" && ![file isfile [lindex $line 1]]} {
            error "kit file [lindex $line 1] does not exist (res $res, cap $cap)"
        }
    }

    lappend lines ".temp $temp"
    if {[dict exists $corner vdd]} {
        lappend lines ".param vdd=[dict get $corner vdd]"
    }
    return "[join $lines \n]\n"
}

# Return the dot cards of one library section with whole paths
proc ::avert::pdk::section {library name} {
    if {[catch {open $library r} channel]} {
        error "kit library $library can't be read: $channel"
    }
    set text [read $channel]
    close $channel

    set found 0
    set inside 0
    set closed 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string map {\" "" ' ""} $line]]
        set card [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$card eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name} {
                set inside 1
                set found 1
            }
            continue
        }
        switch -- $card {
            .endl {
                set closed 1
                break
            }
            .include {
                lappend lines ".include [file join [file dirname $library] [lindex $words 1]]"
            }
            .lib {
                set nested [file join [file dirname $library] [lindex $words 1]]
                if {![file isfile $nested]} {
                    error "kit library $nested does not exist"
                }
                lappend lines {*}[section $nested [lindex $words 2]]
            }
            default {
                if {[string index $card 0] eq "."} {
                    lappend lines [string trim $line]
                }
            }
        }
    }
    if {!$found} {
        error "$library has no section '$name'"
    }
    if {!$closed || [llength $lines] == 0} {
        error "section '$name' of $library is empty or not closed"
    }
    return $lines
}
