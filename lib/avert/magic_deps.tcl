# Layout hierarchy for make

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh magic_deps.tcl MAGIC_FOLDER"
    exit 1
}
set folder [lindex $argv 0]

# Quote a message for a recipe line
proc recipe_echo {message} {
    set message [string map {$ $$ ' '\\''} $message]
    return "\t+@echo '$message' >&2"
}

# Read the subcells line of one script
# The line must be a literal list, because it is read without running the script.
proc subcells {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^set\s+subcells(\s|$)} $line]} {
            lappend found $number $line
        }
    }
    if {[llength $found] == 0} {
        return {}
    }
    if {[llength $found] > 2} {
        set numbers {}
        foreach {number line} $found {
            lappend numbers $number
        }
        error "$path sets subcells more than once (lines [join $numbers {, }])"
    }

    lassign $found number line
    set value [string trim [regsub {^set\s+subcells} $line ""]]
    if {[catch {llength $value} count] || $count != 1} {
        error "$path line $number: the subcells value is not a braced list of cell names"
    }
    set names {}
    foreach name [lindex $value 0] {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$path line $number: '$name' is not a cell name"
        }
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Read every script in the folder
set cells {}
set places [dict create]
set faults [dict create]
foreach path [lsort [glob -nocomplain -directory $folder *.tcl]] {
    set cell [file rootname [file tail $path]]
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        puts stderr "magic_deps: $path: '$cell' is not a cell name"
        exit 1
    }
    lappend cells $cell
    if {[catch {subcells $path} names]} {
        dict lappend faults $cell $names
        set names {}
    }
    dict set places $cell $names
}

# Flag sub-cells that have no script
dict for {cell names} $places {
    set kept {}
    foreach name $names {
        if {$name in $cells} {
            lappend kept $name
        } else {
            dict lappend faults $cell "$cell places $name, which has no script [file join $folder $name.tcl]"
        }
    }
    dict set places $cell $kept
}

# Find the placement loops (Tarjan's strongly connected components)
set index 0
set stack {}
array set order {}
array set low {}
array set stacked {}
set loops {}

proc visit {cell} {
    global index stack order low stacked loops places
    set order($cell) $index
    set low($cell) $index
    incr index
    lappend stack $cell
    set stacked($cell) 1

    foreach name [dict get $places $cell] {
        if {![info exists order($name)]} {
            visit $name
            set low($cell) [expr {min($low($cell), $low($name))}]
        } elseif {$stacked($name)} {
            set low($cell) [expr {min($low($cell), $order($name))}]
        }
    }

    if {$low($cell) == $order($cell)} {
        set component {}
        while 1 {
            set name [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set stacked($name) 0
            lappend component $name
            if {$name eq $cell} break
        }
        if {[llength $component] > 1 || $cell in [dict get $places $cell]} {
            lappend loops [lsort $component]
        }
    }
}

foreach cell $cells {
    if {![info exists order($cell)]} {
        visit $cell
    }
}

# Drop the edges inside each loop so make sees no circular dependency
foreach loop $loops {
    foreach cell $loop {
        set kept {}
        foreach name [dict get $places $cell] {
            if {$name ni $loop} {
                lappend kept $name
            }
        }
        dict set places $cell $kept
        set others [lsearch -all -inline -exact -not $loop $cell]
        if {[llength $others]} {
            dict lappend faults $cell "$cell is in a placement loop with [join $others {, }]"
        } else {
            dict lappend faults $cell "$cell places itself"
        }
    }
}

# Write the rules
puts "# Layout hierarchy of $folder, written by lib/avert/magic_deps.tcl"
foreach cell $cells {
    set target build/gds/$cell.gds
    if {[dict exists $faults $cell]} {
        puts ""
        puts "$target: layout-fault-$cell"
        puts ".PHONY: layout-fault-$cell"
        puts "layout-fault-$cell:"
        foreach message [dict get $faults $cell] {
            puts [recipe_echo "layout: $message"]
        }
        puts "\t+@exit 1"
    }
    set names [dict get $places $cell]
    if {[llength $names]} {
        puts ""
        puts "$target: [join [lmap name $names {string cat build/gds/$name.gds}]]"
    }
}
