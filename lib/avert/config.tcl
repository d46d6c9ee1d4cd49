# Configuration reader
package provide avert::config 0.1

namespace eval ::avert::config {
    # key {kind low high grid} with lengths in um, current in A, voltage in V
    variable schema {
        block  {name}
        i_unit {real 1e-12 1e-3}
        vdd    {real 0.5 5.0}
        src_w  {length 0.42 100}
        src_l  {length 0.15 20}
        cas_w  {length 0.42 100}
        cas_l  {length 0.15 20}
        sw_w   {length 0.42 100}
        sw_l   {length 0.15 20}
        res_w  {choice 0.35 0.69 1.41 2.85 5.73}
        res_l  {length 0.5 1000 0.01}
        v_cas  {real 0.0 5.0}
    }
    variable grid 0.005
}

# Read a configuration file into a dict
proc ::avert::config::read {path} {
    if {![file exists $path]} {
        error "configuration $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "configuration $path can't be read: $channel"
    }
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Parse configuration text, one 'key value' a line
proc ::avert::config::parse {text {source configuration}} {
    variable schema
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 2} {
            error "$source:$number: expected 'key value', got '$line'"
        }
        lassign $line key value
        if {![dict exists $schema $key]} {
            error "$source:$number: unknown key '$key'"
        }
        if {[dict exists $values $key]} {
            error "$source:$number: key '$key' is given twice"
        }
        dict set values $key [check $key $value "$source:$number"]
    }

    # Require every key
    set missing {}
    foreach key [dict keys $schema] {
        if {![dict exists $values $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing]} {
        error "$source: missing [join $missing {, }]"
    }

    if {[dict get $values v_cas] >= [dict get $values vdd]} {
        error "$source: v_cas [dict get $values v_cas] must lie below vdd [dict get $values vdd]"
    }
    return $values
}

# Check one value against its schema entry
proc ::avert::config::check {key value where} {
    variable schema
    variable grid
    set rule [dict get $schema $key]
    set kind [lindex $rule 0]

    if {$kind eq "name"} {
        if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
            error "$where: $key '$value' must be a lower-case name"
        }
        return $value
    }
    if {![string is double -strict $value]} {
        error "$where: $key '$value' is not a number"
    }
    if {$kind eq "choice"} {
        foreach allowed [lrange $rule 1 end] {
            if {abs($value - $allowed) < 1e-9} {
                return $allowed
            }
        }
        error "$where: $key $value is not one of [join [lrange $rule 1 end] {, }]"
    }
    lassign $rule kind low high step
    if {$step eq ""} {
        set step $grid
    }
    if {$value < $low || $value > $high} {
        error "$where: $key $value lies outside $low to $high"
    }
    if {$kind eq "length"} {
        set steps [expr {$value / $step}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$where: $key $value is not on the $step um grid"
        }
    }
    return $value
}

# Pick some keys of a configuration
proc ::avert::config::pick {values keys} {
    set picked [dict create]
    foreach key $keys {
        dict set picked $key [dict get $values $key]
    }
    return $picked
}
