# Command-line options
package provide avert::options 0.1
package require cmdline

namespace eval ::avert::options {}

# A command's table holds one row for each option: name, default, kind and
# meaning. The kind is a list of words: required (must be given), flag (takes
# no value, off unless given) and untyped (left out of the command line that
# the written files record).

# Option names of a table, in its order
proc ::avert::options::names {table} {
    set names {}
    foreach {name default kind meaning} $table {
        lappend names $name
    }
    return $names
}

# Check a table's rows
proc ::avert::options::check_table {table} {
    if {[llength $table] % 4} {
        error "option table has [llength $table] words, not rows of 4"
    }
    foreach {name default kind meaning} $table {
        foreach word $kind {
            if {$word ni {required flag untyped}} {
                error "option -$name has an unknown kind '$word'"
            }
        }
        if {$meaning eq ""} {
            error "option -$name has no meaning"
        }
    }
}

# True when the words ask for help
proc ::avert::options::wants_help {arguments} {
    foreach word $arguments {
        if {$word in {-help --help -h}} {
            return 1
        }
    }
    return 0
}

# Read -name value pairs over the table's defaults; returns the options and the typed line
proc ::avert::options::parse {arguments table} {
    check_table $table
    set option {}
    set spec {}
    set untyped {}
    set required {}
    foreach {name default kind meaning} $table {
        if {"flag" in $kind} {
            dict set option $name 0
            lappend spec $name
        } else {
            dict set option $name $default
            lappend spec $name.arg
        }
        if {"untyped" in $kind} {
            lappend untyped $name
        }
        if {"required" in $kind} {
            lappend required $name
        }
    }

    set typed {}
    set words $arguments
    while {[set status [cmdline::getopt words $spec name value]] > 0} {
        dict set option $name $value
        if {$name ni $untyped} {
            append typed " -$name " [expr {[llength $value] == 1 ? $value : "{$value}"}]
        }
    }
    if {$status < 0} {
        regsub {^Illegal option "-?([^"]*)"$} $value {unknown option -\1} value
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

# Help text of one command from its table
proc ::avert::options::help {command summary table} {
    check_table $table
    set usage "usage: avert $command"
    foreach {name default kind meaning} $table {
        if {"required" in $kind} {
            append usage " -$name [string toupper $name]"
        }
    }
    append usage " ?option value ...?"
    set lines [list $usage "" $summary "" "options:"]
    set width 0
    foreach {name default kind meaning} $table {
        set width [expr {max($width, [string length $name] + 1)}]
    }
    foreach {name default kind meaning} $table {
        if {"required" in $kind} {
            set given "required"
        } elseif {"flag" in $kind} {
            set given "off unless given"
        } elseif {$default eq ""} {
            set given ""
        } else {
            set given "default $default"
        }
        set line [format "  %-*s  %s" $width -$name $meaning]
        if {$given ne ""} {
            append line " ($given)"
        }
        lappend lines $line
    }
    return [join $lines \n]
}
