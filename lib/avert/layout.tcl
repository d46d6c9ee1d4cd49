# Magic layout writer
package provide avert::layout 0.1

namespace eval ::avert::layout {
    variable here [file dirname [file normalize [info script]]]
    variable keys {
        trim8_unit {src_w src_l src_stack cas_w cas_l sw_w sw_l}
        trim8_res  {res_w res_l}
    }
}

# Return the Magic Tcl text of one cell
proc ::avert::layout::text {cell params header} {
    variable here
    variable keys
    if {![dict exists $keys $cell]} {
        error "no layout generator for cell $cell"
    }

    # Write the header, the parameters, then the body without its title
    set out [list "# $header"]
    foreach key [dict get $keys $cell] {
        if {![dict exists $params $key]} {
            error "layout of $cell needs parameter $key"
        }
        lappend out "set $key [dict get $params $key]"
    }
    set body [file join $here magic $cell.tcl]
    if {![file readable $body]} {
        error "layout body $body is missing"
    }
    set channel [open $body r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    lappend out ""
    if {[string match "#*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    lappend out {*}$lines
    return "[join $out \n]\n"
}
