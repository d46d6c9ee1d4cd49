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
package require avert::plan
package require avert::tracks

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

# Read the placed slots and the labels of a built array
proc array_view {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator
    set scale [expr {0.01 * $numerator / $denominator}]
    set slots [dict create]
    foreach {- cell name x y} [regexp -all -inline -line \
            {^use (\S+) +(\S+).*\n.*\ntransform 1 0 (-?\d+) 0 1 (-?\d+)$} $text] {
        dict set slots $name [list $cell [expr {$x * $scale}] [expr {$y * $scale}]]
    }
    set labels {}
    foreach {- layer x0 y0 x1 y1 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $text] {
        lappend labels [list $name $layer [expr {$x0 * $scale}] [expr {($y0 + $y1) * $scale / 2.0}]]
    }
    return [list $slots $labels]
}

# List the entry labels that a table and a layout disagree on
# An entry sits on metal 2 at the array's left edge, at the height of its
# track's centre in its row.
proc entry_mismatches {entries labels height rows} {
    set wanted {}
    foreach entry $entries {
        lassign $entry net row index centre
        lappend wanted [format "%s %.3f" $net [expr {0.9 + ($rows - 1 - $row) * $height + $centre}]]
    }
    set found {}
    foreach label $labels {
        lassign $label name layer x y
        if {$layer eq "metal2" && abs($x) < 1e-6} {
            lappend found [format "%s %.3f" $name $y]
        }
    }
    set missing {}
    foreach item [lsort $wanted] {
        if {$item ni $found} {lappend missing "table $item"}
    }
    foreach item [lsort $found] {
        if {$item ni $wanted} {lappend missing "layout $item"}
    }
    return $missing
}

test layout-3.1 {the track plan gives 72 entries for 68 lines, the two-row lines twice} -body {
    progress "array track plan"
    set plan [::avert::plan::configured $params]
    set entries [::avert::tracks::entries [::avert::tracks::rows $plan]]
    set counts [dict create]
    foreach entry $entries {
        dict incr counts [lindex $entry 0]
    }
    set twice {}
    dict for {net count} $counts {
        if {$count > 1} {lappend twice $net:$count}
    }
    list [llength $entries] [dict size $counts] [lsort $twice]
} -result {72 68 {F2:2 F2B:2 F4:2 F4B:2}}

test layout-3.2 {every OUT and FINE track lies between static tracks} -body {
    set rows [::avert::tracks::rows [::avert::plan::configured $params]]
    set bad {}
    set outputs 0
    dict for {row tracks} $rows {
        set nets [list VSS {*}[lmap track $tracks {lindex $track 1}]]
        for {set position 1} {$position < [llength $nets]} {incr position} {
            if {[lindex $nets $position] in {OUT FINE}} {
                incr outputs
                foreach side {-1 1} {
                    if {[lindex $nets [expr {$position + $side}]] ni {VSS VDD}} {
                        lappend bad "$row [lindex $nets $position]"
                    }
                }
            }
        }
    }
    list $outputs $bad
} -result {14 {}}

test layout-3.3 {a stack that puts a gate line beside OUT fails the emitter and writes nothing} -setup {
    set saved $::avert::tracks::stack
    set ::avert::tracks::stack [lreplace $saved 24 26]
    set folder [scratch shield]
} -body {
    set code [catch {::avert::emit::run $params $folder/x $folder/m $header} message]
    list $code $message [contents $folder]
} -cleanup {
    set ::avert::tracks::stack $saved
    file delete -force $folder
} -result {1 {array tracks: row 1 puts OUT beside CB24 with no shield} {}}

test layout-3.4 {OUT on the top track lies beside the unit's pad row and fails} -setup {
    set saved $::avert::tracks::stack
    set ::avert::tracks::stack [list {*}[lrange $saved 0 35] out 5.52 5.60]
} -body {
    ::avert::tracks::rows [::avert::plan::configured $params]
} -cleanup {
    set ::avert::tracks::stack $saved
} -returnCodes error -result {array tracks: row 1 puts OUT beside the pad row with no shield}

test layout-3.5 {a line whose complement is not just above it fails} -body {
    ::avert::tracks::check {3 {{0 C5 0.56 0.82} {1 VSS 0.96 1.22} {2 CB5 1.36 1.62}}}
} -returnCodes error -result {array tracks: row 3 puts C5 on a track that CB5 does not lie just above}

test layout-3.5.1 {a complement with no line below it fails} -body {
    ::avert::tracks::check {3 {{0 CB5 0.56 0.82} {1 C5 0.96 1.22}}}
} -returnCodes error -result {array tracks: row 3 puts CB5 on a track with no partner line just below}

test layout-3.6 {a row with more lines than gate tracks fails} -setup {
    set saved $::avert::tracks::stack
    set ::avert::tracks::stack [lrange $saved 6 end]
} -body {
    ::avert::tracks::rows [::avert::plan::configured $params]
} -cleanup {
    set ::avert::tracks::stack $saved
} -returnCodes error -result {array tracks: row 1 needs 8 gate lines (C27 CB27 C3 CB3 C12 CB12 C24 CB24) and a row holds 6 gate tracks}

test layout-3.7 {tracks 0.13 um apart fail and 0.14 um apart pass} -body {
    set near [catch {::avert::tracks::check {2 {{0 VSS 0.56 0.82} {1 VSS 0.95 1.21}}}} message]
    set apart [catch {::avert::tracks::check {2 {{0 VSS 0.56 0.82} {1 VSS 0.96 1.22}}}}]
    list $near $message $apart
} -result {1 {array tracks: row 2 track 1 lies 0.130 um from the track below, closer than 0.14 um} 0}

test layout-3.8 {the track table reads back, and a garbled or missing table fails} -body {
    set folder [scratch table]
    set path [file join $folder trim8_array.tracks]
    set channel [open $path w]
    puts -nonewline $channel [::avert::tracks::table $params $header]
    close $channel
    set table [::avert::tracks::read_table $path]
    set channel [open $path a]
    puts $channel "entry C5 three 0 0.690"
    close $channel
    catch {::avert::tracks::read_table $path} garbled
    catch {::avert::tracks::read_table [file join $folder none.tracks]} missing
    list [llength [dict get $table tracks]] [llength [dict get $table entries]] \
        [regsub {^.*/} $garbled {}] [regsub {^.*/} $missing {}]
} -cleanup {
    file delete -force $folder
} -result {156 72 {trim8_array.tracks:236: an entry line is NET ROW INDEX CENTRE, got 'entry C5 three 0 0.690'} {none.tracks is missing}}

test layout-3.9 {the built array puts each slot where the plan does and each entry where the table does} -constraints magic -body {
    progress "building the array with Magic"
    set folder [scratch array]
    foreach cell {trim8_unit trim8_dummy trim8_array} {
        set script [file join $folder $cell.tcl]
        set channel [open $script w]
        puts -nonewline $channel [::avert::layout::text $cell $params $header]
        close $channel
        lassign [build $cell $script $folder] width height
        dict set size $cell [list $width $height]
    }
    lassign [dict get $size trim8_unit] width height
    lassign [array_view [file join $folder mag trim8_array.mag]] slots labels

    # Check each slot's name, cell and corner
    set plan [::avert::plan::configured $params]
    set misplaced {}
    foreach instance [::avert::plan::instances $plan] {
        lassign $instance name cell row column
        set x [format %.3f [expr {2.1 + $column * $width}]]
        set y [format %.3f [expr {0.9 + (11 - $row) * $height}]]
        if {![dict exists $slots $name]} {
            lappend misplaced "$name missing"
            continue
        }
        lassign [dict get $slots $name] built_cell built_x built_y
        if {$built_cell ne $cell || [format %.3f $built_x] ne $x || [format %.3f $built_y] ne $y} {
            lappend misplaced "$name $built_cell $built_x $built_y"
        }
    }

    # Check the entries both ways
    set path [file join $folder trim8_array.tracks]
    set channel [open $path w]
    puts -nonewline $channel [::avert::tracks::table $params $header]
    close $channel
    set entries [dict get [::avert::tracks::read_table $path] entries]
    list [dict size $slots] $misplaced [entry_mismatches $entries $labels $height 12] \
        [dict get $size trim8_array]
} -result {72 {} {} {100.56 73.92}}

test layout-3.10 {a table with one entry moved disagrees with the built array} -constraints magic -body {
    set moved [lreplace $entries 0 0 [lreplace [lindex $entries 0] 3 3 1.090]]
    entry_mismatches $moved $labels $height 12
} -cleanup {
    file delete -force $folder
} -result {{table C27 61.590} {layout C27 61.190}}

cleanupTests
