# avert command line
package provide avert::cli 0.1
package require cmdline
package require avert::config

namespace eval ::avert::cli {
    variable usage {usage: avert characterise|size|emit ?options?
  avert emit -config cfg/trim8.tcl ?-xschem xschem/trim8? ?-magic magic/trim8?
  characterise and size are not built yet}
}

# Run one command line and return the exit code
proc ::avert::cli::main {arguments} {
    variable usage
    if {[llength $arguments] == 0} {
        puts stderr $usage
        return 2
    }
    set arguments [lassign $arguments subcommand]
    try {
        switch -- $subcommand {
            emit {
                return [emit $arguments]
            }
            characterise - size {
                puts stderr "avert $subcommand: not built yet (signoff/pending, avert:$subcommand)"
                return 3
            }
            help - -help - --help {
                puts $usage
                return 0
            }
            default {
                puts stderr "avert: unknown subcommand '$subcommand'\n$usage"
                return 2
            }
        }
    } on error {message} {
        puts stderr "avert $subcommand: $message"
        return 1
    }
}

# Emit the views of one configuration
proc ::avert::cli::emit {arguments} {
    set typed [concat avert emit $arguments]
    array set option {config "" xschem "" magic ""}
    while {[set status [cmdline::getopt arguments {config.arg xschem.arg magic.arg} name value]] > 0} {
        set option($name) $value
    }
    if {$status < 0} {
        error $value
    }
    if {[llength $arguments]} {
        error "unexpected argument '[lindex $arguments 0]'"
    }
    if {$option(config) eq ""} {
        error "-config is required"
    }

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
    return 0
}
