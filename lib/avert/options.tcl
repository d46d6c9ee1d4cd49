# Command-line options
package provide avert::options 0.1
package require cmdline

namespace eval ::avert::options {}

# Read -name value pairs over defaults; returns the options and the typed line
# Options in untyped are left out of the typed line, and every name in
# required must be given.
proc ::avert::options::parse {arguments defaults untyped required} {
    set option $defaults
    set names [lmap name [dict keys $defaults] {string cat $name .arg}]
    set typed {}
    set words $arguments
    while {[set status [cmdline::getopt words $names name value]] > 0} {
        dict set option $name $value
        if {$name ni $untyped} {
            append typed " -$name " [expr {[llength $value] == 1 ? $value : "{$value}"}]
        }
    }
    if {$status < 0} {
        error $value
    }
    if {[llength $words]} {
        error "unexpected argument '[lindex $words 0]'"
    }
    foreach name $required {
        if {[dict get $option $name] eq ""} {
            error "-$name is required"
        }
    }
    return [list $option $typed]
}
