# ngspice binary rawfile reader
package provide avert::rawfile 0.1

namespace eval ::avert::rawfile {}

# Read a binary rawfile of real vectors
# Returns a dict with names (without the v() wrapper), types, points, and
# data, the file's bytes, with start the offset of the first value.
proc ::avert::rawfile::read {path} {
    if {[catch {open $path rb} channel]} {
        error "no rawfile $path"
    }
    set data [::read $channel]
    close $channel
    set marker "Binary:\n"
    set start [string first $marker $data]
    if {$start < 0} {
        error "$path is not a binary rawfile (no 'Binary:' line)"
    }
    set header [split [string range $data 0 [expr {$start - 1}]] \n]
    set count ""
    set points ""
    set flags ""
    set names {}
    set types {}
    set listing 0
    foreach line $header {
        if {$listing} {
            if {[string trim $line] eq ""} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 3 || ![string is integer -strict [lindex $words 0]]} {
                error "$path: can't read the variable line '$line'"
            }
            set name [lindex $words 1]
            regexp {^[vV]\((.*)\)$} $name -> name
            lappend names [string tolower $name]
            lappend types [lindex $words 2]
            continue
        }
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} continue
        if {[regexp {^Variables:\s*$} $line]} {
            set listing 1
        }
    }
    if {$count eq "" || $points eq ""} {
        error "$path has no variable or point count"
    }
    if {[string trim $flags] ne "real"} {
        error "$path holds '$flags' data, expected real"
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] variables for a count of $count"
    }
    set start [expr {$start + [string length $marker]}]
    set size [expr {[string length $data] - $start}]
    if {$size < 8 * $count * $points} {
        error "$path holds $size bytes of values, expected [expr {8 * $count * $points}]"
    }
    return [dict create names $names types $types points $points data $data start $start]
}

# Index of a variable, or -1
proc ::avert::rawfile::index {raw name} {
    return [lsearch -exact [dict get $raw names] [string tolower $name]]
}

# One value of a point
proc ::avert::rawfile::value {raw point index} {
    set count [llength [dict get $raw names]]
    set offset [expr {[dict get $raw start] + 8 * ($point * $count + $index)}]
    binary scan [dict get $raw data] @${offset}q value
    return $value
}

# Every value of a point, in variable order
proc ::avert::rawfile::row {raw point} {
    set count [llength [dict get $raw names]]
    set offset [expr {[dict get $raw start] + 8 * $point * $count}]
    binary scan [dict get $raw data] @${offset}q$count values
    return $values
}
