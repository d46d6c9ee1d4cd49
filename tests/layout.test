# Layout emitter and cell tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
package require avert::config
package require avert::layout
package require avert::emit

set params [::avert::config::read [file join $root cfg trim8.tcl]]
set header "written by layout.test"

testConstraint magic [expr {[info exists env(PDK_ROOT)] && [auto_execok magic] ne ""}]
if {![testConstraint magic]} {
    puts "layout: Magic or PDK_ROOT is missing, so the cell builds cannot run"
    exit 1
}

# Report one step
proc progress {message} {
    puts "layout: $message"
    flush stdout
}

# Make an empty scratch folder
proc scratch {name} {
    set folder [file join [temporaryDirectory] layout-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# List the files under a folder
proc contents {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        lappend found [file tail $path]
    }
    return [lsort $found]
}

# Build one emitted script with Magic into a folder
# Returns the cell's size line and its port labels.
proc build {cell script folder} {
    global root env
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env(AVERT_CELL) $cell
    set env(AVERT_SRC) $script
    set env(AVERT_MAGDIR) [file join $folder mag]
    set env(AVERT_GDSDIR) [file join $folder gds]
    set code [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root lib avert magic_build.tcl] \
        </dev/null 2>@1} log]
    foreach name {AVERT_CELL AVERT_SRC AVERT_MAGDIR AVERT_GDSDIR} {
        unset env($name)
    }
    if {$code} {
        error "magic failed on $cell: [join [lrange [split $log \n] end-10 end] \n]"
    }
    if {![regexp -line "^$cell: (\\S+) x (\\S+) um" $log -> width height]} {
        error "no size line for $cell in the Magic log"
    }
    set channel [open [file join $folder mag $cell.mag] r]
    set text [read $channel]
    close $channel
    set ports {}
    foreach {- name} [regexp -all -inline -line {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$} $text] {
        lappend ports $name
    }
    return [list $width $height [lsort $ports]]
}

test layout-1.1 {the dummy script is the unit's body with its own name and the dummy flag} -body {
    progress "unit and dummy scripts"
    set unit [split [::avert::layout::text trim8_unit $params $header] \n]
    set dummy [split [::avert::layout::text trim8_dummy $params $header] \n]
    set differences {}
    foreach a $unit b $dummy {
        if {$a ne $b} {
            lappend differences $a $b
        }
    }
    set differences
} -result {{set cell trim8_unit} {set cell trim8_dummy} {set dummy 0} {set dummy 1}}

test layout-1.2 {a missing unit geometry key fails and emit writes nothing} -body {
    progress "missing geometry key"
    set folder [scratch missing]
    set code [catch {::avert::emit::run [dict remove $params cas_l] $folder/x $folder/m $header} message]
    list $code $message [contents $folder]
} -cleanup {
    file delete -force $folder
} -result {1 {schematic of trim8_unit needs parameter cas_l} {}}

test layout-1.2.1 {the dummy's layout needs the unit's geometry keys} -body {
    ::avert::layout::text trim8_dummy [dict remove $params sw_w] $header
} -returnCodes error -result {layout of trim8_dummy needs parameter sw_w}

test layout-1.3 {a cell with no generator fails} -body {
    ::avert::layout::text trim8_ring $params $header
} -returnCodes error -result {no layout generator for cell trim8_ring}

test layout-1.4 {a parent names its subcells on one line} -setup {
    set saved $::avert::layout::cells
    dict set ::avert::layout::cells trim8_array {trim8_unit {src_w} {} {trim8_unit trim8_dummy}}
} -body {
    lsearch -inline -all [split [::avert::layout::text trim8_array $params $header] \n] "set subcells*"
} -cleanup {
    set ::avert::layout::cells $saved
} -result {{set subcells {trim8_unit trim8_dummy}}}

test layout-1.5 {a leaf writes no subcells line} -body {
    lsearch -all [split [::avert::layout::text trim8_unit $params $header] \n] "set subcells*"
} -result {}

test layout-1.6 {a missing body file fails} -setup {
    set saved $::avert::layout::cells
    dict set ::avert::layout::cells trim8_ring {trim8_ring {} {} {}}
} -body {
    ::avert::layout::text trim8_ring $params $header
} -cleanup {
    set ::avert::layout::cells $saved
} -returnCodes error -match glob -result {layout body */magic/trim8_ring.tcl is missing}

test layout-1.7 {the layout text sets the cell and its parameters before the body} -body {
    set text [::avert::layout::text trim8_res {res_w 0.69 res_l 37.3} $header]
    lrange [split $text \n] 0 3
} -result {{# written by layout.test} {set cell trim8_res} {set res_w 0.69} {set res_l 37.3}}

test layout-1.8 {a missing resistor parameter fails} -body {
    ::avert::layout::text trim8_res {res_w 0.69} $header
} -returnCodes error -result {layout of trim8_res needs parameter res_l}

test layout-2.1 {the unit and the dummy share one outline, the dummy with VSS alone} -constraints magic -body {
    progress "building the unit and the dummy with Magic"
    set folder [scratch build]
    set result {}
    foreach cell {trim8_unit trim8_dummy} {
        set script [file join $folder $cell.tcl]
        set channel [open $script w]
        puts -nonewline $channel [::avert::layout::text $cell $params $header]
        close $channel
        lappend result $cell {*}[build $cell $script $folder]
    }
    set result
} -cleanup {
    file delete -force $folder
} -result {trim8_unit 15.96 5.96 {DUMP ON ONB OUT VB VCAS VSS} trim8_dummy 15.96 5.96 VSS}

test layout-2.2 {an even source stack fails, because it would end away from the cascode} -constraints magic -body {
    progress "even stack"
    set folder [scratch even]
    set script [file join $folder trim8_unit.tcl]
    set channel [open $script w]
    puts -nonewline $channel [::avert::layout::text trim8_unit [dict replace $params src_stack 2 src_l 30] $header]
    close $channel
    catch {build trim8_unit $script $folder} message
    regexp -inline {trim8_unit: an even source stack[^\n]*} $message
} -cleanup {
    file delete -force $folder
} -result {{trim8_unit: an even source stack ends on the left, away from the cascode}}

test layout-2.3 {a 3 by 3 tile of units and dummies is clean in Magic's full DRC} -constraints magic -body {
    progress "tile of units and dummies"
    set folder [scratch tile]
    foreach cell {trim8_unit trim8_dummy} {
        set script [file join $folder $cell.tcl]
        set channel [open $script w]
        puts -nonewline $channel [::avert::layout::text $cell $params $header]
        close $channel
        lassign [build $cell $script $folder] width height
    }

    # Place the tile and count the errors
    set script [file join $folder tile.tcl]
    set channel [open $script w]
    puts $channel [join [list "drc off" "addpath [file join $folder mag]" "load tile -silent" \
        "for {set row 0} {\$row < 3} {incr row} {" \
        "    for {set column 0} {\$column < 3} {incr column} {" \
        "        set name \[expr {(\$row + \$column) % 2 ? \"trim8_dummy\" : \"trim8_unit\"}\]" \
        "        set x \[expr {\$column * $width}\]um" \
        "        set y \[expr {\$row * $height}\]um" \
        "        box values \$x \$y \$x \$y" \
        "        getcell \$name child ll" \
        "    }" "}" \
        "drc on" "drc style drc(full)" "select top cell" "drc check" "drc catchup" \
        "puts \"tile: \[drc list count total\] errors, \[llength \[cellname list childinst tile\]\] cells\"" \
        "quit -noprompt"] \n]
    close $channel
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set log [exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1]
    regexp -inline -line {^tile: .*$} $log
} -cleanup {
    file delete -force $folder
} -result {{tile: 0 errors, 9 cells}}

cleanupTests
