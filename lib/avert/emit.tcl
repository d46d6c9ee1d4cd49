# View emitter
package provide avert::emit 0.1
package require avert::schematic
package require avert::layout
package require avert::files

namespace eval ::avert::emit {
    variable cells {trim8_unit trim8_res}
}

# Write every view of a configuration, all or nothing
proc ::avert::emit::run {params xschem_dir magic_dir header} {
    variable cells

    # Build every text before writing any
    set files {}
    foreach cell $cells {
        lappend files [file join $xschem_dir $cell.sch] \
            [::avert::schematic::text $cell $params $header]
        lappend files [file join $magic_dir $cell.tcl] \
            [::avert::layout::text $cell $params $header]
    }

    return [::avert::files::write_all $files]
}
