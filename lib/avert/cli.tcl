# avert command line
package provide avert::cli 0.1
package require avert::config
package require avert::options

namespace eval ::avert::cli {
    variable commands {
        characterise {measure a kit device into gm/ID, mismatch and fit tables}
        size {size a DAC from the tables and write its configuration}
        emit {write the schematics and layouts of a configuration}
    }

    # Options of emit: name, default, kind, meaning
    variable emit_summary "Writes the xschem schematic and symbol of every cell of the configured\nblock, and the Magic Tcl layouts that are drawn so far."
    variable emit_table {
        config {} required {configuration file written by avert size (cfg/trim8.tcl)}
        xschem {} {} {folder of the schematics and symbols (default xschem/BLOCK)}
        magic  {} {} {folder of the Magic Tcl layouts (default magic/BLOCK)}
    }
}

# Summary and option table of a command
proc ::avert::cli::table {command} {
    variable emit_summary
    variable emit_table
    switch -- $command {
        emit {
            return [list $emit_summary $emit_table]
        }
        characterise - size {
            package require avert::$command
            return [list [set ::avert::${command}::summary] [set ::avert::${command}::table]]
        }
    }
    error "unknown command '$command'"
}

# Help of one command, or of all
proc ::avert::cli::help {{command ""}} {
    if {$command ne ""} {
        lassign [table $command] summary options
        return [::avert::options::help $command $summary $options]
    }
    set text [overview]
    foreach name [dict keys $::avert::cli::commands] {
        append text "\n\n[help $name]"
    }
    return $text
}

# Commands in one line each
proc ::avert::cli::overview {} {
    variable commands
    set lines [list "usage: avert COMMAND ?option value ...?" "" \
                   "Run avert from the project's root folder as ./avert. Commands:"]
    dict for {name brief} $commands {
        lappend lines [format "  %-13s %s" $name $brief]
    }
    lappend lines "" "avert help COMMAND, avert COMMAND -help and avert COMMAND --help print" \
        "the options of a command with their defaults."
    return [join $lines \n]
}

# Run one command line and return the exit code
proc ::avert::cli::main {arguments} {
    variable commands
    set names [dict keys $commands]
    if {[llength $arguments] == 0} {
        puts stderr [overview]
        return 2
    }
    set subcommand [lindex $arguments 0]
    try {
        set arguments [lassign [rejoin $arguments] subcommand]
        if {$subcommand in {help -help --help -h}} {
            if {[llength $arguments] > 1 || ([llength $arguments] == 1 && [lindex $arguments 0] ni $names)} {
                puts stderr "avert help: unknown command '[join $arguments]' (commands: [join $names {, }])"
                return 2
            }
            puts [help [lindex $arguments 0]]
            return 0
        }
        if {$subcommand ni $names} {
            puts stderr "avert: unknown command '$subcommand' (commands: [join $names {, }]; avert help lists their options)"
            return 2
        }
        if {[::avert::options::wants_help $arguments]} {
            puts [help $subcommand]
            return 0
        }
        switch -- $subcommand {
            emit {
                return [emit $arguments]
            }
            characterise - size {
                package require avert::$subcommand
                foreach path [::avert::${subcommand}::main $arguments] {
                    puts "avert $subcommand: wrote $path"
                }
                return 0
            }
        }
    } on error {message} {
        if {[string match "unknown option *" $message]} {
            append message " (avert $subcommand -help lists the options)"
        }
        puts stderr "avert $subcommand: $message"
        return 1
    }
}

# Join list values that a shell split at spaces, {1 2 4} -> 1 2 4
proc ::avert::cli::rejoin {words} {
    set result {}
    set open ""
    foreach word $words {
        if {$open ne ""} {
            append open " " $word
        } elseif {[string index $word 0] eq "\{"} {
            set open $word
        } else {
            lappend result $word
            continue
        }
        if {[info complete $open]} {
            if {[string index $open end] eq "\}" && [llength $open] == 1} {
                set open [lindex $open 0]
            }
            lappend result $open
            set open ""
        }
    }
    if {$open ne ""} {
        error "unbalanced braces in '$open'"
    }
    return $result
}

# Emit the views of one configuration
proc ::avert::cli::emit {arguments} {
    variable emit_table
    set typed [concat avert emit $arguments]
    array set option [lindex [::avert::options::parse $arguments $emit_table] 0]

    set params [::avert::config::read $option(config)]
    package require avert::emit
    set block [dict get $params block]
    foreach view {xschem magic} {
        if {$option($view) eq ""} {
            set option($view) [file join $view $block]
        }
    }

    puts "avert emit: $option(config) (block $block)"
    set header "written by [join $typed]"
    foreach path [::avert::emit::run $params $option(xschem) $option(magic) $header] {
        puts "avert emit: wrote $path"
    }
    puts "avert emit: [::avert::emit::plan_line $params]"
    return 0
}
