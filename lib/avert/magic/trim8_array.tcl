# trim8 unit array layout

namespace eval array {
    namespace path ::avert::draw
}

# Read a built subcell's outline and port boxes
proc array::view {name} {
    set path [file join $::magdir $name.mag]
    if {![file readable $path]} {
        error "subcell $name is not built ($path is missing)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Scale internal units to um
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x0 y0 x1 y1]} {
        error "subcell $name has no FIXED_BBOX"
    }
    set found [dict create width [expr {($x1 - $x0) * $scale}] height [expr {($y1 - $y0) * $scale}] ports {}]
    foreach line [split $text \n] {
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x0 y0 x1 y1 label]} {
            dict set found ports $label [list $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]]
        }
    }
    return $found
}

# Place one subcell with its lower left corner at a point
proc array::instance {cell name x y} {
    setbox $x $y $x $y
    lassign [box values] ix iy
    getcell $cell child 0 0 parent $ix $iy
    identify $name
    select clear
}

# Draw the p+ tap ring
proc array::ring {x0 y0 x1 y1 width} {
    set half [expr {$width / 2.0}]
    foreach side [list \
            [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
            [list $x0 [expr {$y1 - $width}] $x1 $y1] \
            [list $x0 $y0 [expr {$x0 + $width}] $y1] \
            [list [expr {$x1 - $width}] $y0 $x1 $y1]] {
        lassign $side sx0 sy0 sx1 sy1
        rect psd $sx0 $sy0 $sx1 $sy1
        rect li $sx0 $sy0 $sx1 $sy1
        rect m1 $sx0 $sy0 $sx1 $sy1
    }

    # Run the contacts along the middle of each side
    set inner [expr {$half - 0.085}]
    set outer [expr {$half + 0.085}]
    foreach {layer} {psc mcon} {
        rect $layer [expr {$x0 + $inner}] [expr {$y0 + $inner}] [expr {$x1 - $inner}] [expr {$y0 + $outer}]
        rect $layer [expr {$x0 + $inner}] [expr {$y1 - $outer}] [expr {$x1 - $inner}] [expr {$y1 - $inner}]
        rect $layer [expr {$x0 + $inner}] [expr {$y0 + $inner}] [expr {$x0 + $outer}] [expr {$y1 - $inner}]
        rect $layer [expr {$x1 - $outer}] [expr {$y0 + $inner}] [expr {$x1 - $inner}] [expr {$y1 - $inner}]
    }
}

# Order the ports as the schematic does
proc array::port_order {nets} {
    set fine {}
    set coarse {}
    foreach net $nets {
        if {[regexp {^F(\d+)(B?)$} $net -> weight complement]} {
            lappend fine [list $weight [expr {$complement ne ""}] $net]
        } elseif {[regexp {^C(B?)(\d+)$} $net -> complement segment]} {
            lappend coarse [list $segment [expr {$complement ne ""}] $net]
        }
    }
    set order {VB VCAS}
    foreach group [list $fine $coarse] {
        foreach item [lsort -integer -index 0 [lsort -integer -index 1 $group]] {
            lappend order [lindex $item 2]
        }
    }
    return [list {*}$order FINE OUT VDD VSS]
}

proc array::draw {cell} {
    begin
    set unit [view trim8_unit]
    set dummy [view trim8_dummy]
    foreach key {width height} {
        if {abs([dict get $unit $key] - [dict get $dummy $key]) > 1e-6} {
            error "$cell: trim8_unit and trim8_dummy differ in $key"
        }
    }
    set width [dict get $unit width]
    set height [dict get $unit height]
    set ports [dict get $unit ports]
    foreach name {VB VCAS ON ONB OUT DUMP VSS} {
        if {![dict exists $ports $name]} {
            error "$cell: trim8_unit has no port $name"
        }
    }
    set left [dict get $::frame left]
    set bottom [dict get $::frame bottom]
    set span_x [expr {$::columns * $width}]
    set span_y [expr {$::rows * $height}]

    # Find the terminals and the rail in the slot
    set stub [dict create]
    foreach name {ON ONB OUT DUMP VB VCAS} {
        lassign [dict get $ports $name] layer x0 y0 x1 y1
        dict set stub $name [expr {($x0 + $x1) / 2.0}]
    }
    lassign [dict get $ports ON] - - stub_bottom - stub_top
    lassign [dict get $ports VSS] - - rail_bottom - rail_top

    # Check that the tracks fit between the stub ends and the pad row
    foreach track $::tracks {
        lassign $track row index net track_bottom track_top
        if {$track_bottom < $stub_bottom + 0.03 - 1e-6 || $track_top > $stub_top - 0.46 + 1e-6} {
            error "$cell: row $row track $index ($track_bottom to $track_top um) leaves the unit's track band"
        }
    }

    # Set the frame around the slots
    set hop [expr {$left - 0.5}]
    set ring_width 0.6
    set ring_left [expr {$left - 1.5}]
    set ring_bottom [expr {$bottom - 0.9}]
    set bus_x [dict create OUT [expr {$left + $span_x + 0.5}] FINE [expr {$left + $span_x + 1.1}] \
                   VDD [expr {$left + $span_x + 1.7}]]
    set ring_right [expr {$left + $span_x + 2.7}]
    set ring_top [expr {$bottom + $span_y + 0.9}]
    set top [expr {$ring_top + 0.6}]
    set inner_left [expr {$ring_left + $ring_width}]
    set inner_right [expr {$ring_right - $ring_width}]

    # Place the units and dummies
    set slot_at [dict create]
    foreach slot $::slots {
        lassign $slot name subcell row column
        set x [expr {$left + $column * $width}]
        set y [expr {$bottom + ($::rows - 1 - $row) * $height}]
        instance $subcell $name $x $y
        dict set slot_at $name [list $x $y $row]
    }

    # Draw every row's tracks
    # Gate lines run from their entry via to the right edge of the slots,
    # outputs from the left edge of the slots to their column, VSS from
    # ring to ring.
    set track_of [dict create]
    set lowest [dict create]
    set entries {}
    foreach track $::tracks {
        lassign $track row index net track_bottom track_top
        set base [expr {$bottom + ($::rows - 1 - $row) * $height}]
        set y0 [expr {$base + $track_bottom}]
        set y1 [expr {$base + $track_top}]
        set middle [expr {($y0 + $y1) / 2.0}]
        if {$net eq "VSS"} {
            rect m1 $inner_left $y0 $inner_right $y1
            continue
        }
        if {[dict exists $track_of $row $net]} {
            error "$cell: row $row holds $net on two tracks"
        }
        dict set track_of $row $net $middle
        if {$net in {OUT FINE VDD}} {
            set x [dict get $bus_x $net]
            rect m1 $left $y0 [expr {$x + 0.16}] $y1
            via1 $x $middle
            if {![dict exists $lowest $net] || $y0 < [dict get $lowest $net]} {
                dict set lowest $net $y0
            }
            continue
        }
        rect m1 [expr {$hop - 0.16}] $y0 [expr {$left + $span_x}] $y1
        via1 $hop $middle
        rect m2 0 $y0 [expr {$hop + 0.16}] $y1
        lappend entries [list $net $y0 $y1]
    }

    # Join the rails to the ring
    for {set row 0} {$row < $::rows} {incr row} {
        set base [expr {$bottom + ($::rows - 1 - $row) * $height}]
        rect m1 $inner_left [expr {$base + $rail_bottom}] $left [expr {$base + $rail_top}]
        rect m1 [expr {$left + $span_x}] [expr {$base + $rail_bottom}] $inner_right [expr {$base + $rail_top}]
    }

    # Join each unit's terminals to its tracks
    foreach join $::joins {
        lassign $join name terminal net
        if {![dict exists $slot_at $name]} {
            error "$cell: the join of $name $terminal names no placed slot"
        }
        lassign [dict get $slot_at $name] x y row
        if {![dict exists $track_of $row $net]} {
            error "$cell: row $row has no track for $net, which $name $terminal needs"
        }
        via1 [expr {$x + [dict get $stub $terminal]}] [dict get $track_of $row $net]
    }

    # Run the output columns over the ring
    set column_top [expr {$ring_top + 0.6}]
    dict for {net low} $lowest {
        set x [dict get $bus_x $net]
        rect m2 [expr {$x - 0.15}] [expr {$low - 0.03}] [expr {$x + 0.15}] $column_top
    }

    # Feed VB and VCAS along the dummy rows at both ends
    set buses {}
    foreach row [list 0 [expr {$::rows - 1}]] {
        set base [expr {$bottom + ($::rows - 1 - $row) * $height}]
        foreach {net offset} {VB 1.8 VCAS 3.2} {
            set y [expr {$base + $offset}]
            rect m3 $left [expr {$y - 0.3}] [expr {$left + $span_x}] [expr {$y + 0.3}]
            for {set column 0} {$column < $::columns} {incr column} {
                set x [expr {$left + $column * $width + [dict get $stub $net]}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
            lappend buses [list $net [list $left [expr {$y - 0.3}] [expr {$left + $span_x}] [expr {$y + 0.3}]]]
        }
    }

    # Close the guard ring
    ring $ring_left $ring_bottom $ring_right $ring_top $ring_width

    # Label the ports
    set order [port_order [concat [lmap entry $entries {lindex $entry 0}]]]
    set index [dict create]
    set number 0
    foreach net $order {
        dict set index $net [incr number]
    }
    foreach bus $buses {
        lassign $bus net box
        pin $net metal3 $box [dict get $index $net]
    }
    foreach entry $entries {
        lassign $entry net y0 y1
        pin $net metal2 [list 0 $y0 0.4 $y1] [dict get $index $net]
    }
    dict for {net low} $lowest {
        set x [dict get $bus_x $net]
        pin $net metal2 [list [expr {$x - 0.15}] $ring_top [expr {$x + 0.15}] $column_top] [dict get $index $net]
    }
    set middle [expr {($ring_bottom + $ring_top) / 2.0}]
    pin VSS metal1 [list $ring_left [expr {$middle - 0.3}] $inner_left [expr {$middle + 0.3}]] [dict get $index VSS]

    outline $ring_right $top
    puts "$cell: [format %.2f $ring_right] x [format %.2f $top] um, [llength $::slots] slots of [format %.2f $width] x [format %.2f $height] um, [llength $entries] gate-line entries"
}

array::draw $cell
