# Layout build order tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases hierarchy]
file mkdir [file join $root build tests layout]
configure -tmpdir [file join $root build tests layout]

set scratch [file join [temporaryDirectory] build-[pid]]
set scripts [file join $scratch magic trim8]

# Keep the outer make's settings away from the scratch runs
foreach name {MAKEFLAGS MFLAGS MAKELEVEL CONFIG} {
    unset -nocomplain env($name)
}

# Report one step
proc progress {message} {
    puts "build: $message"
    flush stdout
}

# Copy the tracked and new files of the working tree, build/ left out
proc copy_tree {} {
    global root scratch
    file delete -force $scratch
    if {[catch {exec git -C $root ls-files -z --cached --others --exclude-standard} listing]} {
        error "cannot list the files of $root with git: $listing"
    }
    set count 0
    foreach path [split [string trimright $listing \0] \0] {
        if {[string match build/* $path] || ![file isfile [file join $root $path]]} {
            continue
        }
        file mkdir [file dirname [file join $scratch $path]]
        file copy [file join $root $path] [file join $scratch $path]
        incr count
    }
    return $count
}

# Run make in the scratch copy and return its exit code and output
# Every run has a time limit, so that a make that loops fails instead of hanging.
proc make {args} {
    global scratch
    set code [catch {exec timeout 60 make -C $scratch --no-print-directory CONFIG=trim8 {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status 1
        }
    } else {
        set status 0
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Mark every layout up to date without drawing it
proc settle {} {
    lassign [make -t gds] status output
    if {$status} {
        error "make -t gds failed ($status): $output"
    }
}

# Wait out the file system's clock tick before changing a file
# Make takes an equal time as up to date, and the tests run within one tick.
proc tick {} {
    after 30
}

# Touch the given files and return the cells that make -n gds would draw
proc drawn {args} {
    global scratch
    tick
    foreach path $args {
        exec touch [file join $scratch $path]
    }
    lassign [make -n gds] status output
    if {$status} {
        error "make -n gds failed ($status): $output"
    }
    set cells [lsort [regexp -all -inline {AVERT_CELL=\S+} $output]]
    set cells [lmap cell $cells {string range $cell 11 end}]
    progress "touched [expr {[llength $args] ? [join $args {, }] : {nothing}}]: draws [expr {[llength $cells] ? [join $cells {, }] : {nothing}}]"
    settle
    return $cells
}

# Write a script into the scratch copy
proc script {cell text} {
    global scripts
    tick
    set channel [open [file join $scripts $cell.tcl] w]
    puts -nonewline $channel $text
    close $channel
}

# Run make -n gds where it must fail, and return the layout messages
proc refused {} {
    lassign [make -n gds] status output
    set messages [regexp -all -inline -line {^layout: .*$} $output]
    progress "make -n gds exit $status: [join $messages {; }]"
    return [list $status $messages]
}

test build-1.1 {the scratch copy takes the parent cases and settles} -body {
    progress "copied [copy_tree] files to $scratch"

    # Keep the leaves and put the cases in place of every other script
    foreach path [glob -nocomplain -directory $scripts *.tcl] {
        set cell [file rootname [file tail $path]]
        if {$cell ni {trim8_unit trim8_res trim8_dummy}} {
            progress "$cell is emitted, the case hierarchy replaces it"
            file delete $path
        }
    }
    foreach cell {trim8_array trim8 trim8_dummy} {
        set target [file join $scripts $cell.tcl]
        if {$cell eq "trim8_dummy" && [file exists $target]} {
            progress "trim8_dummy is emitted, its case is left out"
            continue
        }
        file copy -force [file join $cases $cell.tcl] $target
    }

    # Give the Makefile's guard a PDK_ROOT, because no layout is drawn
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) [file join $scratch pdk]
    }
    file mkdir [file join $scratch build gds]
    settle
    lsort [lmap path [glob -directory $scripts *.tcl] {file rootname [file tail $path]}]
} -result {trim8 trim8_array trim8_dummy trim8_res trim8_unit}

test build-1.2 {nothing touched draws nothing} -body {
    drawn
} -result {}

test build-1.3 {the unit script redraws the unit, the array and the top} -body {
    drawn magic/trim8/trim8_unit.tcl
} -result {trim8 trim8_array trim8_unit}

test build-1.4 {the resistor script redraws the resistor and the top} -body {
    drawn magic/trim8/trim8_res.tcl
} -result {trim8 trim8_res}

test build-1.5 {the dummy script redraws the dummy, the array and the top} -body {
    drawn magic/trim8/trim8_dummy.tcl
} -result {trim8 trim8_array trim8_dummy}

test build-1.6 {the top script redraws the top alone} -body {
    drawn magic/trim8/trim8.tcl
} -result {trim8}

test build-1.7 {the layout package redraws every cell} -body {
    drawn lib/avert/draw.tcl
} -result {trim8 trim8_array trim8_dummy trim8_res trim8_unit}

test build-1.8 {the Magic build script redraws every cell} -body {
    drawn lib/avert/magic_build.tcl
} -result {trim8 trim8_array trim8_dummy trim8_res trim8_unit}

test build-1.9 {a new script is a layout cell without a new rule} -body {
    script trim8_ladder "# trim8 ladder case\nset subcells {trim8_res}\n"
    drawn
} -cleanup {
    file delete [file join $scripts trim8_ladder.tcl]
    settle
} -result {trim8_ladder}

test build-1.10 {an empty subcells line is a leaf} -body {
    script trim8_ladder "# trim8 ladder case\nset subcells {}\n"
    settle
    drawn magic/trim8/trim8_res.tcl
} -cleanup {
    file delete [file join $scripts trim8_ladder.tcl]
    settle
} -result {trim8 trim8_res}

test build-1.11 {a single sub-cell may stand without braces} -body {
    script trim8_ladder "# trim8 ladder case\nset subcells trim8_res\n"
    settle
    drawn magic/trim8/trim8_res.tcl
} -cleanup {
    file delete [file join $scripts trim8_ladder.tcl]
    settle
} -result {trim8 trim8_ladder trim8_res}

test build-2.1 {a sub-cell without a script stops make naming both cells} -body {
    script trim8_ladder "# trim8 ladder case\nset subcells {trim8_res trim8_ghost}\n"
    refused
} -cleanup {
    file delete [file join $scripts trim8_ladder.tcl]
    settle
} -result {2 {{layout: trim8_ladder places trim8_ghost, which has no script magic/trim8/trim8_ghost.tcl}}}

test build-2.2 {a removed sub-cell script stops make naming both cells} -setup {
    set saved [file join $scratch trim8_dummy.saved]
    tick
    file rename [file join $scripts trim8_dummy.tcl] $saved
} -body {
    refused
} -cleanup {
    file rename $saved [file join $scripts trim8_dummy.tcl]
    settle
} -result {2 {{layout: trim8_array places trim8_dummy, which has no script magic/trim8/trim8_dummy.tcl}}}

test build-2.3 {a placement loop stops make} -setup {
    set saved [file join $scratch trim8_res.saved]
    file copy [file join $scripts trim8_res.tcl] $saved
} -body {
    script trim8_res "# trim8 resistor case\nset subcells {trim8}\n"
    refused
} -cleanup {
    file rename -force $saved [file join $scripts trim8_res.tcl]
    settle
} -match glob -result {2 {{layout: trim8*is in a placement loop with trim8*}}}

test build-2.4 {a cell that places itself stops make} -setup {
    set saved [file join $scratch trim8_res.saved]
    file copy [file join $scripts trim8_res.tcl] $saved
} -body {
    script trim8_res "# trim8 resistor case\nset subcells {trim8_res}\n"
    refused
} -cleanup {
    file rename -force $saved [file join $scripts trim8_res.tcl]
    settle
} -result {2 {{layout: trim8_res places itself}}}

test build-2.5 {a garbled subcells line stops make} -body {
    script trim8_ladder "# trim8 ladder case\nset subcells \{trim8_res\n"
    refused
} -cleanup {
    file delete [file join $scripts trim8_ladder.tcl]
    settle
} -result {2 {{layout: magic/trim8/trim8_ladder.tcl line 2: the subcells value is not a braced list of cell names}}}

test build-2.6 {a subcells name that is not a cell name stops make} -body {
    script trim8_ladder "# trim8 ladder case\nset subcells {trim8_res trim8\$bad}\n"
    refused
} -cleanup {
    file delete [file join $scripts trim8_ladder.tcl]
    settle
} -result {2 {{layout: magic/trim8/trim8_ladder.tcl line 2: 'trim8$bad' is not a cell name}}}

test build-2.7 {two subcells lines stop make} -body {
    script trim8_ladder "# trim8 ladder case\nset subcells {trim8_res}\nset subcells {trim8_unit}\n"
    refused
} -cleanup {
    file delete [file join $scripts trim8_ladder.tcl]
    settle
} -result {2 {{layout: magic/trim8/trim8_ladder.tcl sets subcells more than once (lines 2, 3)}}}

test build-2.8 {a script name that is not a cell name stops make} -body {
    script trim8-ladder "# trim8 ladder case\n"
    lassign [make -n gds] status output
    set messages [regexp -all -inline -line {^magic_deps: .*$} $output]
    progress "make -n gds exit $status: [join $messages {; }]"
    list $status $messages
} -cleanup {
    file delete [file join $scripts trim8-ladder.tcl]
    settle
} -result {2 {{magic_deps: magic/trim8/trim8-ladder.tcl: 'trim8-ladder' is not a cell name}}}

test build-2.9 {the scratch copy settles again after the faults} -body {
    drawn
} -result {}

file delete -force $scratch
cleanupTests
