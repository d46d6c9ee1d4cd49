# Array track plan
package provide avert::tracks 0.1
package require avert::plan

namespace eval ::avert::tracks {
    # Tracks of one row of slots, bottom up: kind, bottom and top in um
    # above the slot's bottom edge. The gate tracks lie over the unit's VB
    # poly sheet, below its VB contact at 3.70 um, so both lines of a pair
    # cross VB alike. The slot's VSS rail (0.10 to 0.39 um) lies below the
    # first track and the unit's pad row (from 5.59 um) above the last.
    variable stack {
        gate   0.56 0.82
        gate   0.96 1.22
        gate   1.36 1.62
        gate   1.76 2.02
        gate   2.16 2.42
        gate   2.56 2.82
        gate   2.96 3.22
        gate   3.36 3.62
        shield 3.76 3.90
        out    4.04 4.30
        dump   4.44 4.70
        fine   4.84 5.10
        shield 5.24 5.38
    }

    # Nets that hold still at every code
    variable static {VSS VDD}

    # Offset of the slots from the array's lower left corner (um)
    # The gate-line entries and the guard ring lie to the left, the ring below.
    variable frame {left 2.1 bottom 0.9}
}

# Give every row its tracks
# Returns a dict from row to a list of {index net bottom top}. A row of
# dummies keeps the same tracks, all on VSS.
proc ::avert::tracks::rows {plan} {
    variable stack
    set gates 0
    foreach {kind bottom top} $stack {
        if {$kind eq "gate"} {incr gates}
    }

    # Collect each row's lines and outputs
    set found [dict create]
    for {set row 0} {$row < [dict get $plan rows]} {incr row} {
        dict set found $row {lines {} out VSS fine VSS dump VSS}
    }
    foreach slot [dict get $plan slots] {
        lassign $slot row column role
        if {$role in {dummy spare}} {
            continue
        }
        lassign [::avert::plan::nets $role] on off drain
        set row_lines [dict get $found $row lines]
        if {$on ni $row_lines} {
            dict set found $row lines [concat $row_lines $on $off]
        }
        dict set found $row dump VDD
        dict set found $row [string tolower $drain] $drain
    }

    # Fill the stack bottom up
    set rows [dict create]
    dict for {row info} $found {
        set row_lines [dict get $info lines]
        if {[llength $row_lines] > $gates} {
            error "array tracks: row $row needs [llength $row_lines] gate lines ([join $row_lines { }]) and a row holds $gates gate tracks"
        }
        set tracks {}
        set index 0
        set gate 0
        foreach {kind bottom top} $stack {
            switch -- $kind {
                gate {
                    set net [lindex $row_lines $gate]
                    if {$net eq ""} {set net VSS}
                    incr gate
                }
                shield {set net VSS}
                default {set net [dict get $info $kind]}
            }
            lappend tracks [list $index $net $bottom $top]
            incr index
        }
        dict set rows $row $tracks
    }
    return [check $rows]
}

# Check a row track plan and return it
# Every OUT and FINE track lies between static tracks, the slot's VSS rail
# counting below the first; the unit's pad row above the last is no
# shield. A line and its complement lie on adjacent tracks, each once.
proc ::avert::tracks::check {rows} {
    variable static
    dict for {row tracks} $rows {
        set sorted [lsort -real -index 2 $tracks]
        set nets [list VSS {*}[lmap track $sorted {lindex $track 1}] "the pad row"]
        set last ""
        foreach track $sorted {
            lassign $track index net bottom top
            if {![string is double -strict $bottom] || ![string is double -strict $top] || $top <= $bottom} {
                error "array tracks: row $row track $index has a bad height $bottom to $top"
            }
            if {$last ne "" && $bottom - $last < 0.14 - 1e-9} {
                error "array tracks: row $row track $index lies [format %.3f [expr {$bottom - $last}]] um from the track below, closer than 0.14 um"
            }
            set last $top
        }
        for {set position 1} {$position < [llength $nets] - 1} {incr position} {
            set net [lindex $nets $position]
            if {$net ni {OUT FINE}} {
                continue
            }
            foreach side {-1 1} {
                set neighbour [lindex $nets [expr {$position + $side}]]
                if {$neighbour ni $static} {
                    error "array tracks: row $row puts $net beside $neighbour with no shield"
                }
            }
        }
        set seen [dict create]
        for {set position 1} {$position < [llength $nets] - 1} {incr position} {
            set net [lindex $nets $position]
            if {$net in {VSS VDD OUT FINE}} {
                continue
            }
            if {[dict exists $seen $net]} {
                error "array tracks: row $row holds $net twice"
            }
            dict set seen $net 1
            if {[regexp {^F\d+$} $net]} {
                set partner ${net}B
            } elseif {[regexp {^C(\d+)$} $net -> segment]} {
                set partner CB$segment
            } else {
                error "array tracks: row $row puts $net on a track with no partner line just below"
            }
            if {[lindex $nets [expr {$position + 1}]] ne $partner} {
                error "array tracks: row $row puts $net on a track that $partner does not lie just above"
            }
            dict set seen $partner 1
            incr position
        }
    }
    return $rows
}

# List where each gate line enters the array
# Returns a list of {net row index centre}, the centre in um above the
# bottom edge of the row's slots.
proc ::avert::tracks::entries {rows} {
    set found {}
    dict for {row tracks} $rows {
        foreach track $tracks {
            lassign $track index net bottom top
            if {$net in {VSS VDD OUT FINE}} {
                continue
            }
            lappend found [list $net $row $index [format %.3f [expr {($bottom + $top) / 2.0}]]]
        }
    }
    return $found
}

# List the vias that join each unit's terminals to its tracks
# Returns a list of {instance terminal net}, the OUT terminal's being the
# output switch's drain contact.
proc ::avert::tracks::joins {plan} {
    set found {}
    foreach instance [::avert::plan::instances $plan] {
        lassign $instance name cell row column role
        if {$cell ne "trim8_unit"} {
            continue
        }
        lassign [::avert::plan::nets $role] on off drain
        lappend found [list $name ON $on] [list $name ONB $off] [list $name DUMP VDD] \
            [list $name OUT $drain]
    }
    return $found
}

# Write the Tcl lines that carry the plan into the array layout
proc ::avert::tracks::script {params} {
    set plan [::avert::plan::configured $params]
    set rows [rows $plan]
    variable frame
    set out [list "set rows [dict get $plan rows]" "set columns [dict get $plan columns]" \
                 [list set frame $frame] "set slots \{"]
    foreach instance [::avert::plan::instances $plan] {
        lappend out "    [list [lrange $instance 0 3]]"
    }
    lappend out "\}" "set tracks \{"
    dict for {row tracks} $rows {
        foreach track $tracks {
            lappend out "    [list [list $row {*}$track]]"
        }
    }
    lappend out "\}" "set joins \{"
    foreach join [joins $plan] {
        lappend out "    [list $join]"
    }
    lappend out "\}"
    return $out
}

# Write the track table that the decoder and the top read
proc ::avert::tracks::table {params header} {
    variable frame
    set plan [::avert::plan::configured $params]
    set rows [rows $plan]
    set last [expr {[dict get $plan rows] - 1}]
    set out [list "# $header" \
        "# trim8_array track plan. Rows count from 0 at the top, and heights are in um above" \
        "# the bottom edge of the row's slots, which lies [format %.3f [dict get $frame bottom]] + ($last - ROW) x H um above the" \
        "# array's lower edge, H being the unit's height. Every gate line enters on metal 2 at" \
        "# the array's left edge, and the slots start [format %.3f [dict get $frame left]] um to its right."]
    lappend out "# track ROW INDEX NET BOTTOM TOP"
    dict for {row tracks} $rows {
        foreach track $tracks {
            lassign $track index net bottom top
            lappend out [format "track %2d %2d %-5s %.3f %.3f" $row $index $net $bottom $top]
        }
    }
    lappend out "# entry NET ROW INDEX CENTRE"
    foreach entry [entries $rows] {
        lappend out [format "entry %-5s %2d %2d %.3f" {*}$entry]
    }
    return "[join $out \n]\n"
}

# Read a track table back
# Returns a dict with tracks, a list of {row index net bottom top}, and
# entries, a list of {net row index centre}.
proc ::avert::tracks::read_table {path} {
    if {![file readable $path]} {
        error "track table $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found [dict create tracks {} entries {}]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            track {
                if {[llength $fields] != 6 || ![string is integer -strict [lindex $fields 1]]
                        || ![string is integer -strict [lindex $fields 2]]
                        || ![string is double -strict [lindex $fields 4]]
                        || ![string is double -strict [lindex $fields 5]]} {
                    error "$path:$number: a track line is ROW INDEX NET BOTTOM TOP, got '$line'"
                }
                dict lappend found tracks [lrange $fields 1 end]
            }
            entry {
                if {[llength $fields] != 5 || ![string is integer -strict [lindex $fields 2]]
                        || ![string is integer -strict [lindex $fields 3]]
                        || ![string is double -strict [lindex $fields 4]]} {
                    error "$path:$number: an entry line is NET ROW INDEX CENTRE, got '$line'"
                }
                dict lappend found entries [lrange $fields 1 end]
            }
            default {
                error "$path:$number: unknown line '$line'"
            }
        }
    }
    if {![llength [dict get $found tracks]] || ![llength [dict get $found entries]]} {
        error "track table $path holds no tracks or no entries"
    }
    return $found
}
