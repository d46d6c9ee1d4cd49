# Guard ring check

namespace eval guard {
    variable tallies [dict create]
}

# Report one line
proc guard::say {text} {
    puts "check-guard: $text"
    flush stdout
}

# Stop the check with a reason
proc guard::fail {reason} {
    return -code error -errorcode {GUARD FAIL} $reason
}

# Format a length in um
proc guard::um {value} {
    set text [format %.3f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# Format a point in um
proc guard::point {x y} {
    return "([um $x], [um $y]) um"
}

# Read a whole file or fail with its role in the message
proc guard::slurp {path role} {
    if {![file exists $path]} {
        fail "the $role $path is missing"
    }
    if {[catch {open $path r} channel]} {
        fail "the $role $path cannot be read: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the transistor types and models from the tech file
# The types section gives every alias, and the .mag files use the first name
# of each type, so the device types are mapped to those names.
proc guard::techfile {path} {
    set text [slurp $path "tech file"]
    set canonical [dict create]
    set section ""
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} continue
        if {$section eq ""} {
            set section [lindex $words 0]
            continue
        }
        if {$words eq "end"} {
            set section ""
            continue
        }
        if {$section eq "types" && [llength $words] >= 2} {
            set names [split [lindex $words 1] ,]
            foreach name $names {
                dict set canonical $name [lindex $names 0]
            }
        }
        if {$section eq "extract" && [lindex $words 0] eq "device" && [llength $words] >= 4} {
            lappend devices {*}[lrange $words 1 3]
        }
    }

    # Take the mosfet types first, then every subcircuit model drawn on them
    set types [dict create]
    set models [dict create]
    foreach {kind model names} $devices {
        if {$kind ne "mosfet"} continue
        dict set models $model 1
        foreach name [split $names ,] {
            set name [string trimleft $name *]
            if {[dict exists $canonical $name]} {
                dict set types [dict get $canonical $name] 1
            }
        }
    }
    foreach {kind model names} $devices {
        if {$kind ne "msubcircuit" || $model eq "Ignore"} continue
        foreach name [split $names ,] {
            set name [string trimleft $name *]
            if {[dict exists $canonical $name] && [dict exists $types [dict get $canonical $name]]} {
                dict set models $model 1
            }
        }
    }
    if {[dict size $types] == 0} {
        fail "the tech file $path names no mosfet device types"
    }
    return [list [dict keys $types] [dict keys $models]]
}

# Count the transistors of one subckt in an xschem netlist
# A kit transistor on an X line counts m times nf, because every finger is a
# gate of its own in the layout. An X line calling a subckt counts it m times.
# Other kit primitives and plain SPICE elements are counted apart.
proc guard::schematic {path cell models} {
    variable tallies
    set text [slurp $path netlist]

    # Split the statements into words, joining continuation lines
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                fail "the netlist $path is garbled at line $number: a continuation with nothing before it"
            }
            set words [regexp -all -inline {\S+} [string range $line 1 end]]
            lset statements end 1 [concat [lindex $statements end 1] $words]
            continue
        }
        lappend statements [list $number $words]
    }

    # Collect the subckt bodies
    set bodies [dict create]
    set open ""
    foreach statement $statements {
        lassign $statement number words
        set where "the netlist $path is garbled at line $number"
        set word [string tolower [lindex $words 0]]
        if {$word eq ".subckt"} {
            if {$open ne ""} {
                fail "$where: .subckt inside .subckt $open"
            }
            set open [lindex $words 1]
            if {$open eq ""} {
                fail "$where: .subckt without a name"
            }
            if {[dict exists $bodies [string tolower $open]]} {
                fail "$where: .subckt $open is defined twice"
            }
            dict set bodies [string tolower $open] {}
        } elseif {$word eq ".ends"} {
            if {$open eq ""} {
                fail "$where: .ends outside a .subckt"
            }
            set open ""
        } elseif {$open ne "" && [string index $word 0] ne "."} {
            dict lappend bodies [string tolower $open] $statement
        }
    }
    if {$open ne ""} {
        fail "the netlist $path ends inside .subckt $open"
    }
    if {![dict exists $bodies [string tolower $cell]]} {
        fail "the netlist $path defines no .subckt $cell"
    }

    set primitives [dict create]
    foreach model $models {
        dict set primitives [string tolower $model] 1
    }
    set tallies [dict create]
    return [tally $path [string tolower $cell] $bodies $primitives {}]
}

# Tally one subckt into its transistors and its other devices
proc guard::tally {path name bodies primitives stack} {
    variable tallies
    if {[dict exists $tallies $name]} {
        return [dict get $tallies $name]
    }
    if {$name in $stack} {
        fail "the netlist $path calls .subckt $name inside itself"
    }
    lappend stack $name
    set transistors 0
    set others 0
    foreach statement [dict get $bodies $name] {
        lassign $statement number words
        set where "the netlist $path is garbled at line $number"

        # Split the nodes and model from the parameters
        set terms {}
        set factors [dict create m 1 nf 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                set key [string tolower $key]
                if {$key in {m nf}} {
                    if {![string is integer -strict $value] || $value < 1} {
                        fail "$where: $key=$value is not a positive whole number"
                    }
                    dict set factors $key $value
                }
            } else {
                lappend terms $word
            }
        }
        set m [dict get $factors m]
        set fingers [expr {$m * [dict get $factors nf]}]

        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "m"} {
            if {[llength $terms] < 5} {
                fail "$where: a MOSFET needs four nodes and a model"
            }
            incr transistors $fingers
        } elseif {$kind eq "x"} {
            if {![llength $terms]} {
                fail "$where: an instance without a model"
            }
            set model [string tolower [lindex $terms end]]
            if {[dict exists $primitives $model]} {
                incr transistors $fingers
            } elseif {[string match sky130_fd_* $model]} {
                incr others $m
            } elseif {[dict exists $bodies $model]} {
                lassign [tally $path $model $bodies $primitives $stack] inner outer
                incr transistors [expr {$m * $inner}]
                incr others [expr {$m * $outer}]
            } else {
                fail "$where: [lindex $terms end] is neither a .subckt of the netlist nor a kit primitive"
            }
        } elseif {[string is alpha -strict $kind]} {
            incr others $m
        } else {
            fail "$where: [lindex $words 0] is no SPICE element"
        }
    }
    dict set tallies $name [list $transistors $others]
    return [list $transistors $others]
}

# Read one .mag file into its scale, its rectangles by type and its labels
proc guard::magfile {path} {
    set text [slurp $path layout]
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        fail "the layout $path is not a Magic file"
    }
    set scale {1 1}
    set rects [dict create]
    set labels {}
    set section ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                set scale [lrange $words 1 2]
                if {[llength $scale] != 2 || ![string is integer -strict [lindex $scale 0]]
                    || ![string is integer -strict [lindex $scale 1]]} {
                    fail "the layout $path has a bad magscale at line $number"
                }
            }
            << {
                set section [lindex $words 1]
            }
            rect {
                if {[llength $words] != 5 || [lsearch -not -regexp [lrange $words 1 4] {^-?[0-9]+$}] >= 0} {
                    fail "the layout $path has a bad rect at line $number"
                }
                dict lappend rects $section [lrange $words 1 4]
            }
            rlabel - flabel {
                # Skip the sticky flag, then read the box and the text
                set rest [lrange $words 2 end]
                if {[lindex $rest 0] eq "s"} {
                    set rest [lrange $rest 1 end]
                }
                set text [expr {[lindex $words 0] eq "rlabel" ? [lrange $rest 5 end] : [lrange $rest 10 end]}]
                if {![llength $text] || [lsearch -not -regexp [lrange $rest 0 3] {^-?[0-9]+$}] >= 0} {
                    fail "the layout $path has a bad label at line $number"
                }
                lappend labels [list [join $text] [lindex $words 1] {*}[lrange $rest 0 3]]
            }
        }
    }
    return [list $scale $rects $labels]
}

# Group rectangles that overlap or share an edge
# Returns a list of groups, each a list of rectangles. Rectangles that meet
# only at a corner stay apart, as they do in Magic's connectivity.
proc guard::groups {rects} {
    set count [llength $rects]
    set order [lsort -integer -indices -index 0 $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    for {set position 0} {$position < $count} {incr position} {
        set first [lindex $order $position]
        lassign [lindex $rects $first] ax0 ay0 ax1 ay1
        for {set next [expr {$position + 1}]} {$next < $count} {incr next} {
            set second [lindex $order $next]
            lassign [lindex $rects $second] bx0 by0 bx1 by1
            if {$bx0 > $ax1} break
            set across [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set along [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$across < 0 || $along < 0 || ($across == 0 && $along == 0)} continue
            set a [root parent $first]
            set b [root parent $second]
            if {$a != $b} {
                set parent($b) $a
            }
        }
    }
    set found [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend found [root parent $index] [lindex $rects $index]
    }
    return [dict values $found]
}

# Find the root of a rectangle's group, shortening the path
proc guard::root {name index} {
    upvar 1 $name parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# Bound a list of rectangles
proc guard::bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Tell whether a point lies on any of a list of rectangles, edges included
proc guard::inside {x y rects} {
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            return 1
        }
    }
    return 0
}

# Flood the space outside the ring
# The grid cells lie between consecutive edges of the ring, with one more
# line past the frame on every side so that the flood starts outside. Returns
# the edges, the covered and reached cells and the flood's parent of each cell.
proc guard::flood {ring frame} {
    lassign $frame fx0 fy0 fx1 fy1
    set xs [list [expr {$fx0 - 1}] [expr {$fx1 + 1}]]
    set ys [list [expr {$fy0 - 1}] [expr {$fy1 + 1}]]
    foreach rect $ring {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # Mark the cells under the ring
    set covered [dict create]
    foreach rect $ring {
        lassign $rect x0 y0 x1 y1
        set i0 [lsearch -sorted -integer -exact $xs $x0]
        set i1 [lsearch -sorted -integer -exact $xs $x1]
        set j0 [lsearch -sorted -integer -exact $ys $y0]
        set j1 [lsearch -sorted -integer -exact $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                dict set covered $i,$j 1
            }
        }
    }

    # Spread from the corner cell through every free neighbour
    set from [dict create 0,0 {}]
    set queue [list {0 0}]
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
            if {[dict exists $covered $ni,$nj] || [dict exists $from $ni,$nj]} continue
            dict set from $ni,$nj [list $i $j]
            lappend queue [list $ni $nj]
        }
    }
    set enclosed [expr {$columns * $rows - [dict size $covered] - [dict size $from]}]
    return [dict create xs $xs ys $ys covered $covered from $from enclosed $enclosed]
}

# Find the grid cell that holds a point
proc guard::cell_at {grid x y} {
    set i [lsearch -sorted -real -bisect [dict get $grid xs] $x]
    set j [lsearch -sorted -real -bisect [dict get $grid ys] $y]
    return [list $i $j]
}

# Find where the flood entered the ring's box on its way to a cell
proc guard::entry {grid box target} {
    lassign $box bx0 by0 bx1 by1
    set path {}
    set cell $target
    while {[llength $cell]} {
        set path [linsert $path 0 $cell]
        set cell [dict get $grid from [join $cell ,]]
    }
    foreach cell $path {
        lassign $cell i j
        set x [expr {([lindex [dict get $grid xs] $i] + [lindex [dict get $grid xs] [expr {$i + 1}]]) / 2.0}]
        set y [expr {([lindex [dict get $grid ys] $j] + [lindex [dict get $grid ys] [expr {$j + 1}]]) / 2.0}]
        if {$x > $bx0 && $x < $bx1 && $y > $by0 && $y < $by1} {
            return [list $x $y]
        }
    }
    return {}
}

# Flatten the loaded cell and read it back as text
# Save from inside the scratch folder, because a path in save renames the cell.
proc guard::flatten_cell {cell scratch} {
    set flat ${cell}_guard_flat
    file mkdir $scratch
    file delete [file join $scratch $flat.mag]
    select top cell
    flatten $flat
    load $flat -silent
    set here [pwd]
    cd $scratch
    set code [catch {save $flat} message]
    cd $here
    if {$code} {
        fail "Magic could not save the flattened view: $message"
    }
    set path [file join $scratch $flat.mag]
    if {![file exists $path]} {
        fail "Magic wrote no flattened view of $cell into $scratch"
    }
    return $path
}

# Check one cell
proc guard::run {} {
    global env

    set cell [expr {[info exists env(AVERT_CELL)] ? $env(AVERT_CELL) : "trim8_array"}]
    set magdir [expr {[info exists env(AVERT_MAGDIR)] ? $env(AVERT_MAGDIR) : "build/mag"}]
    set netlist [expr {[info exists env(AVERT_NETLIST)] ? $env(AVERT_NETLIST) : "build/netlist/$cell.spice"}]
    set layout [file join $magdir $cell.mag]
    say "cell $cell, layout $layout, netlist $netlist"

    # Read the top cell's own labels
    lassign [magfile $layout] top_scale - top_labels

    # Count the schematic's transistors
    lassign [techfile [tech filename]] transistor_types transistor_models
    lassign [schematic $netlist $cell $transistor_models] wanted others
    set note [expr {$others ? ", and $others other devices that are not counted" : ""}]
    say "schematic $cell holds $wanted transistors$note"

    # Load the hierarchy and flatten it
    drc off
    addpath [file normalize $magdir]
    load [file normalize [file join $magdir $cell]] -silent
    set scratch [file join [file dirname [file normalize $magdir]] guard]
    lassign [magfile [flatten_cell $cell $scratch]] flat_scale rects

    # Convert between file units and um
    # Magic's output scale is in um per internal unit and tech lambda gives
    # the internal units of one lambda. The scale is rounded to 1 fm, because
    # Magic returns it in single precision.
    lassign [tech lambda] lambda_num lambda_den
    set lambda [expr {[cif scale out] * $lambda_den / $lambda_num}]
    lassign $flat_scale num den
    set unit [expr {round($lambda * $num / $den * 1e9) * 1e-9}]
    lassign $top_scale top_num top_den
    set ratio [expr {double($top_num * $den) / ($top_den * $num)}]

    # Find the top cell's VSS labels
    set points {}
    foreach label $top_labels {
        lassign $label text layer x0 y0 x1 y1
        if {$text ne "VSS"} continue
        set x [expr {($x0 + $x1) / 2.0 * $ratio}]
        set y [expr {($y0 + $y1) / 2.0 * $ratio}]
        say "VSS label on $layer at [point [expr {$x * $unit}] [expr {$y * $unit}]]"
        lappend points [list $x $y]
    }
    if {![llength $points]} {
        fail "$cell has no VSS label of its own"
    }

    # Group the p+ tap and keep the groups under a VSS label
    set tap {}
    foreach type {psubdiff psubdiffcont} {
        if {[dict exists $rects $type]} {
            lappend tap {*}[dict get $rects $type]
        }
    }
    set ring {}
    set missed {}
    set used 0
    set groups [expr {[llength $tap] ? [groups $tap] : {}}]
    foreach group $groups {
        set hit 0
        foreach point $points {
            if {[inside {*}$point $group]} {
                set hit 1
            }
        }
        if {$hit} {
            lappend ring {*}$group
            incr used
        }
    }
    foreach point $points {
        if {![inside {*}$point $ring]} {
            lassign $point x y
            lappend missed "the VSS label at [point [expr {$x * $unit}] [expr {$y * $unit}]] lies on no p+ tap"
        }
    }
    if {![llength $ring]} {
        fail [lindex $missed 0]
    }
    foreach message $missed {
        say "$message, so it is left out"
    }
    set box [bbox $ring]
    lassign $box x0 y0 x1 y1
    say "ring spans [point [expr {$x0 * $unit}] [expr {$y0 * $unit}]] to\
        [point [expr {$x1 * $unit}] [expr {$y1 * $unit}]] in [llength $ring] tiles,\
        $used of [llength $groups] p+ tap regions"

    # Group the transistor tiles into devices
    set gates {}
    foreach type $transistor_types {
        if {[dict exists $rects $type]} {
            lappend gates {*}[dict get $rects $type]
        }
    }
    set devices {}
    if {[llength $gates]} {
        foreach group [groups $gates] {
            lappend devices [bbox $group]
        }
    }
    set devices [lsort -integer -index 1 [lsort -integer -index 0 $devices]]
    if {![llength $devices]} {
        fail "the layout of $cell holds no transistors"
    }

    # Flood from outside and see which devices it reaches
    set grid [flood $ring [bbox [concat $ring $devices]]]
    set outside {}
    foreach device $devices {
        lassign $device dx0 dy0 dx1 dy1
        set x [expr {($dx0 + $dx1) / 2.0}]
        set y [expr {($dy0 + $dy1) / 2.0}]
        set cell_ij [cell_at $grid $x $y]
        if {[dict exists $grid from [join $cell_ij ,]]} {
            lappend outside [list $x $y $cell_ij]
        }
    }
    set enclosed [expr {[llength $devices] - [llength $outside]}]
    say "ring encloses $enclosed of [llength $devices] layout transistors, schematic holds $wanted"

    # Name the gap, tracing the flood back from the first device
    # With nothing enclosed every device is outside, so the first one is there.
    if {[dict get $grid enclosed] == 0} {
        set reason "the p+ tap under the VSS label encloses nothing, so the ring has a gap"
        set spot [entry $grid $box [lindex $outside 0 2]]
        if {[llength $spot]} {
            lassign $spot x y
            append reason " (the flood got in at [point [expr {$x * $unit}] [expr {$y * $unit}]])"
        }
        fail $reason
    }
    if {[llength $outside]} {
        lassign [lindex $outside 0] x y
        fail "[llength $outside] of [llength $devices] devices lie outside the ring,\
            the first at [point [expr {$x * $unit}] [expr {$y * $unit}]]"
    }
    if {$enclosed != $wanted} {
        fail "the ring encloses $enclosed transistors but the schematic holds $wanted"
    }
}

# Run the check and always leave Magic
# Any error ends in a FAIL line and exit 1, because an uncaught error would
# drop Magic to its console, which reads end of file and exits 0.
if {[catch {guard::run} message options]} {
    if {[dict get $options -errorcode] eq {GUARD FAIL}} {
        guard::say "FAIL: $message"
    } else {
        guard::say "FAIL: internal error: $message"
    }
    exit 1
}
guard::say pass
quit -noprompt
