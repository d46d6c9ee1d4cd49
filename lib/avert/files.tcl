# All-or-nothing file writes
package provide avert::files 0.1

namespace eval ::avert::files {}

# Write each path's text beside it, then rename them all; returns the paths
proc ::avert::files::write_all {files} {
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
