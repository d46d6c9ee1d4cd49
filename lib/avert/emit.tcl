# View emitter
package provide avert::emit 0.1
package require avert::schematic
package require avert::layout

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

    # Write beside the targets, then rename
    set staged {}
    try {
        foreach {path text} $files {
            file mkdir [file dirname $path]
            set temporary $path.part[pid]
            lappend staged $temporary $path
            set channel [open $temporary w]
            fconfigure $channel -translation lf
            puts -nonewline $channel $text
            close $channel
        }
    } on error {message} {
        foreach {temporary path} $staged {
            file delete -- $temporary
        }
        error "nothing written: $message"
    }
    set written {}
    foreach {temporary path} $staged {
        file rename -force -- $temporary $path
        lappend written $path
    }
    return $written
}
