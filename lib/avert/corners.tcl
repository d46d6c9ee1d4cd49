# Specification corners
package provide avert::corners 0.1

namespace eval ::avert::corners {
    variable keys {name process vdd temp res cap}
}

# Read every table of one header in a TOML limits file
# Returns a list of tables, each a list of key, value and line number
# triples, the values as written.
proc ::avert::corners::tables {path header} {
    if {[catch {open $path r} channel]} {
        error "limits file $path can't be read: $channel"
    }
    set text [::read $channel]
    close $channel
    set tables {}
    set current {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set current {}
            set inside [expr {$line eq $header}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            error "$path:$number: can't read '$line'"
        }
        lappend current [list $key $value $number]
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# Read the [[corner]] tables of a limits file as a dict name -> corner
proc ::avert::corners::read {path} {
    variable keys
    set corners [dict create]
    foreach table [tables $path {[[corner]]}] {
        set current [dict create]
        foreach entry $table {
            lassign $entry key value number
            regsub {\s*#.*$} $value "" value
            if {$key ni $keys} {
                error "$path:$number: unknown corner key '$key'"
            }
            if {[regexp {^"([^"]*)"$} $value -> bare]} {
                set value $bare
            } elseif {![string is double -strict $value]} {
                error "$path:$number: value '$value' is neither a string nor a number"
            }
            dict set current $key $value
        }
        set current [finish $corners $current $path]
        dict set corners [dict get $current name] $current
    }
    if {[dict size $corners] == 0} {
        error "limits file $path has no \[\[corner\]\] table"
    }
    return $corners
}

# Check one finished corner table
proc ::avert::corners::finish {corners current path} {
    foreach key {name process vdd temp} {
        if {![dict exists $current $key]} {
            error "$path: a corner has no $key"
        }
    }
    if {[dict exists $corners [dict get $current name]]} {
        error "$path: corner [dict get $current name] is given twice"
    }
    return $current
}

# Corners of a limits file by name, in the order given
proc ::avert::corners::select {path names} {
    set known [read $path]
    if {![string is list $names] || [llength $names] == 0} {
        error "-corners '$names' is not a list of corners"
    }
    set corners [dict create]
    foreach name $names {
        if {![dict exists $known $name]} {
            error "unknown corner '$name' (known in $path: [join [dict keys $known] {, }])"
        }
        if {[dict exists $corners $name]} {
            error "corner $name is given twice"
        }
        dict set corners $name [dict get $known $name]
    }
    return $corners
}

# Read one [[spec]] row of a limits file as a dict of its keys
# Lists and inline tables are kept as their text.
proc ::avert::corners::spec {path name} {
    foreach table [tables $path {[[spec]]}] {
        set row [dict create]
        foreach entry $table {
            lassign $entry key value
            regexp {^"([^"]*)"$} $value -> value
            dict set row $key $value
        }
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            return $row
        }
    }
    error "limits file $path has no \[\[spec\]\] row named $name"
}

# One numeric bound of a [[spec]] row
proc ::avert::corners::bound {path name key} {
    set row [spec $path $name]
    if {![dict exists $row $key]} {
        error "the $name row of $path has no $key"
    }
    set value [dict get $row $key]
    if {![string is double -strict $value]} {
        error "the $name row of $path gives $key '$value', not a number"
    }
    return $value
}
