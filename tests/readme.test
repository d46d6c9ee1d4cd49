# README example session
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Commands of the example session with the lines shown under each
proc session {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "\n## Example session\n" $text]
    if {$start < 0} {
        error "$path has no section 'Example session'"
    }
    set section [string range $text $start+1 end]
    set next [string first "\n## " $section]
    if {$next >= 0} {
        set section [string range $section 0 $next]
    }
    if {![regexp {\n```\n(.*?)\n```\n} $section -> block]} {
        error "the example session of $path has no code block"
    }
    set commands {}
    foreach line [split $block \n] {
        if {[string match {$ *} $line]} {
            lappend commands [string range $line 2 end] {}
        } elseif {[llength $commands]} {
            set shown [lindex $commands end]
            lappend shown $line
            lset commands end $shown
        } else {
            error "the example session of $path starts with '$line', not a command"
        }
    }
    if {![llength $commands]} {
        error "the example session of $path has no command"
    }
    return $commands
}

# Files outside build/ with their sizes and times
proc outside {folder} {
    set result {}
    set queue [list $folder]
    while {[llength $queue]} {
        set queue [lassign $queue current]
        foreach path [lsort [glob -nocomplain -directory $current *]] {
            if {[file tail $path] eq "build" && $current eq $folder} {
                continue
            }
            if {[file isdirectory $path]} {
                lappend queue $path
            } else {
                lappend result $path [file size $path] [file mtime $path]
            }
        }
    }
    return $result
}

# Copy of the project without build/ and .git
proc project_copy {name} {
    global root
    set folder [file join [temporaryDirectory] $name-[pid]]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $root -tails *] {
        if {$path ni {build}} {
            file copy [file join $root $path] [file join $folder $path]
        }
    }
    return $folder
}

test readme-1.1 {the session has commands and shows where each writes} -body {
    set commands [session [file join $root README.md]]
    set written 0
    foreach {command shown} $commands {
        foreach line $shown {
            incr written [regexp {: wrote (\S+)} $line]
        }
    }
    list [expr {[llength $commands] / 2}] [expr {$written >= 5}]
} -result {5 1}

test readme-1.2 {each command of the session exits 0 and writes where the README shows} -body {
    set folder [project_copy readme]
    set before [outside $folder]
    set results {}
    foreach {command shown} [session [file join $root README.md]] {
        puts "readme-1.2: $command"
        flush stdout
        set code [catch {exec sh -c "cd '$folder' && $command" 2>@1} output]
        if {$code} {
            lappend results "'$command' failed: $output"
            continue
        }
        foreach line $shown {
            if {![regexp {^(\S+): wrote (\S+)} $line -> tool path]} {
                continue
            }
            if {![string match "build/*" $path]} {
                lappend results "'$command' writes $path, outside build/"
            } elseif {![file isfile [file join $folder $path]]} {
                lappend results "'$command' did not write $path"
            } elseif {[string first "$tool: wrote $path" $output] < 0} {
                lappend results "'$command' did not print that it wrote $path"
            }
        }
    }
    if {[outside $folder] ne $before} {
        lappend results "the session changed files outside build/"
    }
    file delete -force $folder
    set results
} -result {}

test readme-1.3 {a README without the section or without commands fails} -body {
    set results {}
    foreach text [list "# x\n\n## Set-up\n" "# x\n\n## Example session\n\nNo block.\n" \
                      "# x\n\n## Example session\n\n```\nplain\n```\n"] {
        set path [makeFile $text readme.md]
        catch {session $path} message
        lappend results $message
    }
    set results
} -match glob -result {{*has no section 'Example session'} {*has no code block} {*starts with 'plain', not a command}}

cleanupTests
