# Switching-line coupling report
package provide avert::coupling 0.1
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require avert::options
package require avert::config

namespace eval ::avert::coupling {
    variable script [file normalize [info script]]

    # Options: name, default, kind, meaning
    variable summary "Reads an extracted netlist and reports the charge that the decoder lines\nwhich switch between two codes couple into each victim net, against a budget."
    variable table {
        netlist {} required {extracted SPICE netlist of the array}
        config  {} required {configuration that gives bits, fine and vdd}
        from    127 {} {code before the step}
        to      128 {} {code after the step}
        victims {OUT FINE VB} {} {high-impedance nets to report, a list}
        budget  2 {} {limit on the magnitude of the net coupling, in fF}
        budgeted {OUT} {} {victims held to the budget, a list; the others are only reported}
    }

    # SPICE scale factors, matched without regard to case
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

    # Contributors named in the closing line of each victim
    variable largest 3
}

# Levels (0 or 1) of every decoder line at a code, in decoder order
proc ::avert::coupling::levels {code bits fine} {
    set code [check_code $code $bits]
    set coarse [expr {$bits - $fine}]
    set levels [dict create]
    for {set bit 0} {$bit < $fine} {incr bit} {
        set weight [expr {1 << $bit}]
        set value [expr {($code >> $bit) & 1}]
        dict set levels F$weight $value
        dict set levels F${weight}B [expr {1 - $value}]
    }
    set segments [expr {$code >> $fine}]
    for {set line 1} {$line < (1 << $coarse)} {incr line} {
        set value [expr {$segments >= $line}]
        dict set levels C$line $value
        dict set levels CB$line [expr {1 - $value}]
    }
    return $levels
}

# Read a code as a decimal number and refuse one that the decoder can't take
# Leading zeros are read as decimal because Tcl's expr takes 010 as octal 8.
proc ::avert::coupling::check_code {code bits} {
    set top [expr {(1 << $bits) - 1}]
    if {![regexp {^[-+]?[0-9]+$} $code]} {
        error "code '$code' is not a whole number"
    }
    scan $code %lld value
    if {$value < 0 || $value > $top} {
        error "code $code lies outside 0 to $top"
    }
    return $value
}

# Step in V of every line that switches from one code to the other
proc ::avert::coupling::steps {from to bits fine vdd} {
    set from [check_code $from $bits]
    set to [check_code $to $bits]
    if {$from == $to} {
        error "-from and -to are both $from, so no line switches"
    }
    set before [levels $from $bits $fine]
    set after [levels $to $bits $fine]
    set steps [dict create]
    dict for {line level} $before {
        set change [expr {[dict get $after $line] - $level}]
        if {$change} {
            dict set steps $line [expr {$change * double($vdd)}]
        }
    }
    return $steps
}

# Read a SPICE value in F, with an optional scale factor and unit (0.35f, 3.5e-16, 0.35fF)
proc ::avert::coupling::value {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?(f)?$} \
              $text -> number scale unit]} {
        error "'$text' is not a SPICE value"
    }
    set factor 1.0
    if {$scale ne ""} {
        set factor [dict get $scales [string tolower $scale]]
    }
    return [expr {$number * $factor}]
}

# Read the capacitors and the nets of a flat netlist
# Returns a dict with the path, capacitors {name first second farads} and
# nets, every node that an element touches.
proc ::avert::coupling::read_netlist {path} {
    if {![file exists $path]} {
        error "netlist $path does not exist"
    }
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "netlist $path can't be read"
    }
    set text [read $channel]
    close $channel

    # Join continuation lines, keeping the number of each first line
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }

    set capacitors {}
    set nets [dict create]
    set subcircuits 0
    foreach statement $statements {
        lassign $statement number line
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]

        # Take the deck's directives
        if {[string index $name 0] eq "."} {
            switch -- [string tolower $name] {
                .subckt {
                    if {[incr subcircuits] > 1} {
                        error "$path:$number: a second .subckt, and the report reads a flat netlist"
                    }
                }
                .ends - .end {}
                default {
                    error "$path:$number: directive $name is not read by the report"
                }
            }
            continue
        }

        # Read a capacitor
        if {[string match -nocase c* $name]} {
            if {[llength $fields] != 4} {
                error "$path:$number: capacitor line has [llength $fields] fields, not name, two nodes and a value: '$line'"
            }
            lassign $fields name first second text
            if {[catch {value $text} farads]} {
                error "$path:$number: capacitor $name has the value '$text', which does not parse"
            }
            lappend capacitors [list $name $first $second $farads]
            dict set nets $first 1
            dict set nets $second 1
            continue
        }

        # Note the nodes of any other element, which end at its model or value
        set plain {}
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] < 0} {
                lappend plain $field
            }
        }
        foreach node [lrange $plain 0 end-1] {
            dict set nets $node 1
        }
    }
    return [dict create path $path capacitors $capacitors nets [dict keys $nets]]
}

# Sum the coupling of the switching lines into each victim
# Returns a dict by victim of rows {line farads step coulombs names}, largest
# charge first, and the net charge in C.
proc ::avert::coupling::measure {netlist steps victims} {
    foreach victim $victims {
        if {$victim ni [dict get $netlist nets]} {
            error "victim net $victim appears in no element of [dict get $netlist path]"
        }
    }

    # Add parallel capacitors by line
    set farads [dict create]
    set names [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor name first second value
        if {$first eq $second} {
            continue
        }
        foreach {victim line} [list $first $second $second $first] {
            if {$victim in $victims && [dict exists $steps $line]} {
                set sum $value
                set parallel {}
                if {[dict exists $farads $victim $line]} {
                    set sum [expr {[dict get $farads $victim $line] + $value}]
                    set parallel [dict get $names $victim $line]
                }
                dict set farads $victim $line $sum
                dict set names $victim $line [linsert $parallel end $name]
            }
        }
    }

    # Charge each line and sum
    set result [dict create]
    foreach victim $victims {
        set rows {}
        set total 0.0
        dict for {line step} $steps {
            if {![dict exists $farads $victim $line]} {
                continue
            }
            set value [dict get $farads $victim $line]
            set charge [expr {$value * $step}]
            set total [expr {$total + $charge}]
            lappend rows [list $line $value $step $charge [dict get $names $victim $line]]
        }
        set rows [lsort -decreasing -command ::avert::coupling::by_size $rows]
        dict set result $victim [dict create rows $rows charge $total]
    }
    return $result
}

# Order two rows by the size of their charge
proc ::avert::coupling::by_size {first second} {
    set a [expr {abs([lindex $first 3])}]
    set b [expr {abs([lindex $second 3])}]
    return [expr {$a < $b ? -1 : $a > $b ? 1 : 0}]
}

# Read and check the options into a job dict
proc ::avert::coupling::options {arguments} {
    variable table
    array set option [lindex [::avert::options::parse $arguments $table] 0]

    # Read the configuration
    set params [::avert::config::read $option(config)]
    foreach key {bits fine} {
        if {![dict exists $params $key]} {
            error "configuration $option(config) has no $key key"
        }
    }
    set bits [dict get $params bits]
    set fine [dict get $params fine]
    if {$fine >= $bits} {
        error "configuration $option(config) gives fine $fine of $bits bits, which leaves no coarse bit"
    }

    # Check the codes and the budget
    foreach name {from to} {
        if {[catch {check_code $option($name) $bits} value]} {
            error "-$name: $value"
        }
        set option($name) $value
    }
    set budget $option(budget)
    if {![string is double -strict $budget] || [regexp -nocase {nan|inf} $budget] || $budget <= 0} {
        error "-budget '$budget' is not a positive number of fF"
    }

    # Check the victims
    set victims $option(victims)
    if {![string is list $victims] || ![llength $victims]} {
        error "-victims '$victims' names no net"
    }
    set lines [levels 0 $bits $fine]
    foreach victim $victims {
        if {[llength [lsearch -all -exact $victims $victim]] > 1} {
            error "-victims names $victim twice"
        }
        if {[dict exists $lines $victim]} {
            error "victim $victim is a decoder line"
        }
    }

    set budgeted $option(budgeted)
    if {![string is list $budgeted]} {
        error "-budgeted '$budgeted' is not a list"
    }
    foreach victim $budgeted {
        if {$victim ni $victims} {
            error "-budgeted names $victim, which is not one of the victims ([join $victims {, }])"
        }
    }

    set steps [steps $option(from) $option(to) $bits $fine [dict get $params vdd]]
    return [dict create netlist $option(netlist) config $option(config) from $option(from) \
                to $option(to) victims $victims budget $budget budgeted $budgeted bits $bits fine $fine \
                vdd [dict get $params vdd] steps $steps]
}

# Print one line of the report
proc ::avert::coupling::say {message} {
    puts "coupling: $message"
    flush stdout
}

# Measure one job, print the report and return the exit code
proc ::avert::coupling::run {job} {
    variable largest
    dict with job {}

    # Read and measure before printing any figure
    say "reading $netlist"
    set deck [read_netlist $netlist]
    set present [dict get $deck nets]
    set absent {}
    dict for {line step} $steps {
        if {$line ni $present} {
            lappend absent $line
        }
    }
    if {[llength $absent] == [dict size $steps]} {
        error "none of the lines that switch ([join [dict keys $steps] {, }]) appears in $netlist"
    }
    set measured [measure $deck $steps $victims]

    # List the lines that switch
    say "[llength [dict get $deck capacitors]] capacitors on [llength $present] nets"
    say "code $from to $to at vdd $vdd V, [dict size $steps] lines switch"
    set moves {}
    dict for {line step} $steps {
        lappend moves [format "%s %+.2f V" $line $step]
    }
    say "  [join $moves {, }]"
    if {[llength $absent]} {
        say "  not in the netlist, so without coupling: [join $absent {, }]"
    }

    # List the contributors of each victim, largest first
    set over {}
    set closing {}
    foreach victim $victims {
        set rows [dict get $measured $victim rows]
        set charge [dict get $measured $victim charge]
        set coupling [expr {$charge / $vdd * 1e15}]
        say "victim $victim"
        if {[llength $rows]} {
            say [format "  %-6s %10s %7s %11s  %s" line "C (fF)" "dV (V)" "Q (fC)" capacitors]
            foreach row $rows {
                lassign $row line farads step part names
                say [format "  %-6s %10.6f %+7.2f %+11.6f  %s" $line [expr {$farads * 1e15}] \
                         $step [expr {$part * 1e15}] [join $names {, }]]
            }
            set top {}
            foreach row [lrange $rows 0 [expr {$largest - 1}]] {
                lappend top [format "%s %+.6f fC" [lindex $row 0] [expr {[lindex $row 3] * 1e15}]]
            }
            say "  largest: [join $top {, }]"
        } else {
            say "  no capacitor to a line that switches"
        }
        if {$victim ni $budgeted} {
            say [format "  %s net charge %+.6f fC, net coupling %+.6f fF, not held to a budget" \
                     $victim [expr {$charge * 1e15}] $coupling]
            lappend closing [format "%s %+.6f fF" $victim $coupling]
            continue
        }
        set verdict [expr {abs($coupling) > $budget ? "over" : "within"}]
        say [format "  %s net charge %+.6f fC, net coupling %+.6f fF, %s the %s fF budget" \
                 $victim [expr {$charge * 1e15}] $coupling $verdict $budget]
        lappend closing [format "%s %+.6f fF" $victim $coupling]
        if {$verdict eq "over"} {
            lappend over $victim
        }
    }

    # Judge every victim against the budget
    say "net coupling: [join $closing {, }]"
    if {[llength $over]} {
        say "[join $over {, }] over the $budget fF budget"
        return 1
    }
    say "every budgeted victim ([join $budgeted {, }]) within the $budget fF budget"
    return 0
}

# Run the command line and return the exit code
proc ::avert::coupling::main {arguments} {
    variable summary
    variable table
    if {[::avert::options::wants_help $arguments]} {
        set text [::avert::options::help coupling $summary $table]
        regsub {^usage: avert coupling} $text {usage: tclsh lib/avert/coupling.tcl} text
        puts $text
        return 0
    }
    try {
        return [run [options $arguments]]
    } on error {message} {
        puts stderr "coupling: $message"
        return 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $::avert::coupling::script} {
    exit [::avert::coupling::main $::argv]
}
