# avert command line
package provide avert::cli 0.1
package require cmdline
package require avert::config

namespace eval ::avert::cli {
    variable usage {usage: avert characterise|size|emit ?options?
  avert emit -config cfg/trim8.tcl ?-xschem xschem/trim8? ?-magic magic/trim8?
  avert characterise -device D -L {..} -mc N -seed S ?-W {..}? ?-corners {..}? ?-density {..}?
      ?-out data/sky130? ?-limits signoff/trim8.limits.toml? ?-jobs N? ?-work build/characterise?
  avert size -bits N -fine M -coarse K -iunit I -dnl D -sigma S -out cfg/BLOCK.tcl
      ?-inl 1? ?-span 0.6? ?-samples 40? ?-yield 0.9? ?-corners {tt ss ff ss_hot}? ?-data data/sky130?
      ?-seed 5? ?-draws 50000? ?-pairs 1000? ?-load 1p? ?-cvb 10p? ?-jobs N? ?-work build/size?}
}

# Run one command line and return the exit code
proc ::avert::cli::main {arguments} {
    variable usage
    if {[llength $arguments] == 0} {
        puts stderr $usage
        return 2
    }
    set subcommand [lindex $arguments 0]
    try {
        set arguments [lassign [rejoin $arguments] subcommand]
        switch -- $subcommand {
            emit {
                return [emit $arguments]
            }
            characterise {
                package require avert::characterise
                foreach path [::avert::characterise::main $arguments] {
                    puts "avert characterise: wrote $path"
                }
                return 0
            }
            size {
                package require avert::size
                foreach path [::avert::size::main $arguments] {
                    puts "avert size: wrote $path"
                }
                return 0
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
    puts "avert emit: [::avert::emit::plan_line $params]"
    return 0
}
