# Magic layout writer
package provide avert::layout 0.1

namespace eval ::avert::layout {
    variable here [file dirname [file normalize [info script]]]

    # cell {body keys fixed subcells ?plan?}
    # A parent names its subcells, which the build makes first. A plan
    # command returns more lines of data for the script.
    variable cells {
        trim8_unit  {trim8_unit {src_w src_l src_stack cas_w cas_l sw_w sw_l} {dummy 0} {}}
        trim8_dummy {trim8_unit {src_w src_l src_stack cas_w cas_l sw_w sw_l} {dummy 1} {}}
        trim8_res   {trim8_res {res_w res_l} {} {}}
        trim8_array {trim8_array {} {} {trim8_unit trim8_dummy} ::avert::tracks::script}
    }
}

# Return the cells that have a layout generator
proc ::avert::layout::cells {} {
    variable cells
    return [dict keys $cells]
}

# Return the Magic Tcl text of one cell
proc ::avert::layout::text {cell params header} {
    variable here
    variable cells
    if {![dict exists $cells $cell]} {
        error "no layout generator for cell $cell"
    }
    lassign [dict get $cells $cell] body keys fixed subcells plan

    # Write the header, the parameters, then the body without its title
    set out [list "# $header" "set cell $cell"]
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "layout of $cell needs parameter $key"
        }
        lappend out "set $key [dict get $params $key]"
    }
    dict for {key value} $fixed {
        lappend out "set $key $value"
    }
    if {[llength $subcells]} {
        lappend out "set subcells [list $subcells]"
    }
    if {$plan ne ""} {
        package require avert::tracks
        lappend out {*}[$plan $params]
    }
    set path [file join $here magic $body.tcl]
    if {![file readable $path]} {
        error "layout body $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    lappend out ""
    if {[string match "#*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    lappend out {*}$lines
    return "[join $out \n]\n"
}
