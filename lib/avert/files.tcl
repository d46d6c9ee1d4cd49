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

# Fail early when a folder can't be made or written
# A folder that does not exist yet is judged by its nearest existing parent,
# so the check creates nothing.
proc ::avert::files::writable {folder label} {
    set probe $folder
    while {![file exists $probe]} {
        set parent [file dirname $probe]
        if {$parent eq $probe} {
            break
        }
        set probe $parent
    }
    if {![file isdirectory $probe]} {
        error "$label can't be written: $probe is not a folder"
    }
    if {![file writable $probe]} {
        error "$label can't be written: $probe is read-only"
    }
}
