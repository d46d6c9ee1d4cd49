# Magic layout helpers
package provide avert::draw 0.1

namespace eval ::avert::draw {
    variable park 1000.0
    variable device [dict create]
    variable grid 0.005
}

# Forget the devices of the last cell
proc ::avert::draw::begin {} {
    variable device
    set device [dict create]
    units internal
}

# Round to the manufacturing grid
proc ::avert::draw::to_grid {x} {
    variable grid
    return [expr {round($x / $grid) * $grid}]
}

proc ::avert::draw::up_to_grid {x} {
    variable grid
    return [expr {ceil($x / $grid - 1e-6) * $grid}]
}

proc ::avert::draw::down_to_grid {x} {
    variable grid
    return [expr {floor($x / $grid + 1e-6) * $grid}]
}

proc ::avert::draw::um {x} {
    return [format %.3fum [to_grid $x]]
}

# Set the box in um
proc ::avert::draw::setbox {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc ::avert::draw::rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

proc ::avert::draw::middle {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Measure one layer inside a window
proc ::avert::draw::extent {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    select clear
    if {$layer eq ""} {select area} else {select area $layer}
    set bbox [select bbox]
    select clear
    if {[llength $bbox] != 4 || [lindex $bbox 0] >= [lindex $bbox 2]} {
        error "no $layer in window $x0 $y0 $x1 $y1"
    }
    return [lmap value $bbox {magic::i2u $value}]
}

# Move all paint inside a window
proc ::avert::draw::shift {x0 y0 x1 y1 dx dy} {
    setbox $x0 $y0 $x1 $y1
    select clear
    select area
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
}

# Draw, measure and park one nfet_01v8
# The kit generator draws at the origin whatever the box, so every device
# is measured there and parked far above until all positions are known.
proc ::avert::draw::stage {name slot w l topc botc} {
    variable park
    variable device
    if {[dict exists $device $name]} {
        error "device $name is staged twice"
    }

    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    dict set params m 1
    dict set params guard 0
    dict set params topc $topc
    dict set params botc $botc
    dict set params viasrc 0
    dict set params viadrn 0
    dict set params viagate 0
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw $params
    units internal

    # Measure from the gate corner
    set reach [expr {$l + $w + 10.0}]
    lassign [extent nfet -$reach -$reach $reach $reach] gx0 gy0 gx1 gy1
    set boxes [dict create \
        all [extent "" -$reach -$reach $reach $reach] \
        gate [list $gx0 $gy0 $gx1 $gy1] \
        poly [extent poly -$reach -$reach $reach $reach] \
        left [extent ndiffc -$reach $gy0 $gx0 $gy1] \
        right [extent ndiffc $gx1 $gy0 $reach $gy1]]
    if {$topc || $botc} {
        dict set boxes head [extent polycont -$reach -$reach $reach $reach]
    }
    set geometry [dict create slot $slot reach $reach]
    dict for {key box} $boxes {
        lassign $box x0 y0 x1 y1
        dict set geometry $key [list [expr {$x0 - $gx0}] [expr {$y0 - $gy0}] \
            [expr {$x1 - $gx0}] [expr {$y1 - $gy0}]]
    }
    dict set device $name $geometry

    shift -$reach -$reach $reach $reach [expr {-$gx0}] [expr {$slot * $park - $gy0}]
}

# Move a parked device to its gate corner
proc ::avert::draw::place {name x y} {
    variable park
    variable device
    set reach [dict get $device $name reach]
    set base [expr {[dict get $device $name slot] * $park}]
    shift -$reach [expr {$base - $reach}] [expr {2 * $reach}] [expr {$base + 2 * $reach}] \
        $x [expr {$y - $base}]
    dict set device $name at [list $x $y]
}

# Look up a measured box, relative or placed
proc ::avert::draw::size {name key} {
    variable device
    return [dict get $device $name $key]
}

proc ::avert::draw::part {name key} {
    variable device
    if {![dict exists $device $name at]} {
        error "device $name is not placed yet"
    }
    lassign [dict get $device $name at] x y
    lassign [dict get $device $name $key] x0 y0 x1 y1
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# Stack li, metal 1 and metal 2 on one spot
# Draws an mcon at the centre with its metal 1 pad, and with via1 set a
# via1 and its metal 2 landing as well.
proc ::avert::draw::contact {x y {via1 1}} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    if {$via1} {
        via1 $x $y
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

# Draw one via1 with its drawn surround
# Magic draws via1 as the 0.26 um square of the cut and its enclosure.
proc ::avert::draw::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Label one port on a box
proc ::avert::draw::pin {name layer box index} {
    setbox {*}$box
    label $name c $layer
    port make $index
}

# Fix the abutment box
proc ::avert::draw::outline {width height} {
    setbox 0 0 $width $height
    property FIXED_BBOX [box values]
}
