# written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
set cell trim8_array
set subcells {trim8_unit trim8_dummy}
set rows 12
set columns 6
set frame {left 2.1 bottom 0.9}
set slots {
    {XD0_0 trim8_dummy 0 0}
    {XD0_1 trim8_dummy 0 1}
    {XD0_2 trim8_dummy 0 2}
    {XD0_3 trim8_dummy 0 3}
    {XD0_4 trim8_dummy 0 4}
    {XD0_5 trim8_dummy 0 5}
    {XD1_0 trim8_dummy 1 0}
    {XC27 trim8_unit 1 1}
    {XC3 trim8_unit 1 2}
    {XC12 trim8_unit 1 3}
    {XC24 trim8_unit 1 4}
    {XD1_5 trim8_dummy 1 5}
    {XD2_0 trim8_dummy 2 0}
    {XD2_1 trim8_dummy 2 1}
    {XC7 trim8_unit 2 2}
    {XC10 trim8_unit 2 3}
    {XC30 trim8_unit 2 4}
    {XD2_5 trim8_dummy 2 5}
    {XD3_0 trim8_dummy 3 0}
    {XC1 trim8_unit 3 1}
    {XC5 trim8_unit 3 2}
    {XC14 trim8_unit 3 3}
    {XC18 trim8_unit 3 4}
    {XD3_5 trim8_dummy 3 5}
    {XD4_0 trim8_dummy 4 0}
    {XC21 trim8_unit 4 1}
    {XF2_1 trim8_unit 4 2}
    {XF1_1 trim8_unit 4 3}
    {XC16 trim8_unit 4 4}
    {XD4_5 trim8_dummy 4 5}
    {XD5_0 trim8_dummy 5 0}
    {XC23 trim8_unit 5 1}
    {XF4_1 trim8_unit 5 2}
    {XF4_2 trim8_unit 5 3}
    {XC8 trim8_unit 5 4}
    {XD5_5 trim8_dummy 5 5}
    {XD6_0 trim8_dummy 6 0}
    {XC19 trim8_unit 6 1}
    {XF4_3 trim8_unit 6 2}
    {XF4_4 trim8_unit 6 3}
    {XC28 trim8_unit 6 4}
    {XD6_5 trim8_dummy 6 5}
    {XD7_0 trim8_dummy 7 0}
    {XC15 trim8_unit 7 1}
    {XC29 trim8_unit 7 2}
    {XF2_2 trim8_unit 7 3}
    {XC20 trim8_unit 7 4}
    {XD7_5 trim8_dummy 7 5}
    {XD8_0 trim8_dummy 8 0}
    {XC17 trim8_unit 8 1}
    {XC25 trim8_unit 8 2}
    {XC26 trim8_unit 8 3}
    {XC22 trim8_unit 8 4}
    {XD8_5 trim8_dummy 8 5}
    {XD9_0 trim8_dummy 9 0}
    {XC31 trim8_unit 9 1}
    {XC11 trim8_unit 9 2}
    {XC4 trim8_unit 9 3}
    {XC6 trim8_unit 9 4}
    {XD9_5 trim8_dummy 9 5}
    {XD10_0 trim8_dummy 10 0}
    {XC9 trim8_unit 10 1}
    {XC13 trim8_unit 10 2}
    {XC2 trim8_unit 10 3}
    {XD10_4 trim8_dummy 10 4}
    {XD10_5 trim8_dummy 10 5}
    {XD11_0 trim8_dummy 11 0}
    {XD11_1 trim8_dummy 11 1}
    {XD11_2 trim8_dummy 11 2}
    {XD11_3 trim8_dummy 11 3}
    {XD11_4 trim8_dummy 11 4}
    {XD11_5 trim8_dummy 11 5}
}
set tracks {
    {0 0 VSS 0.56 0.82}
    {0 1 VSS 0.96 1.22}
    {0 2 VSS 1.36 1.62}
    {0 3 VSS 1.76 2.02}
    {0 4 VSS 2.16 2.42}
    {0 5 VSS 2.56 2.82}
    {0 6 VSS 2.96 3.22}
    {0 7 VSS 3.36 3.62}
    {0 8 VSS 3.76 3.90}
    {0 9 VSS 4.04 4.30}
    {0 10 VSS 4.44 4.70}
    {0 11 VSS 4.84 5.10}
    {0 12 VSS 5.24 5.38}
    {1 0 C27 0.56 0.82}
    {1 1 CB27 0.96 1.22}
    {1 2 C3 1.36 1.62}
    {1 3 CB3 1.76 2.02}
    {1 4 C12 2.16 2.42}
    {1 5 CB12 2.56 2.82}
    {1 6 C24 2.96 3.22}
    {1 7 CB24 3.36 3.62}
    {1 8 VSS 3.76 3.90}
    {1 9 OUT 4.04 4.30}
    {1 10 VDD 4.44 4.70}
    {1 11 VSS 4.84 5.10}
    {1 12 VSS 5.24 5.38}
    {2 0 C7 0.56 0.82}
    {2 1 CB7 0.96 1.22}
    {2 2 C10 1.36 1.62}
    {2 3 CB10 1.76 2.02}
    {2 4 C30 2.16 2.42}
    {2 5 CB30 2.56 2.82}
    {2 6 VSS 2.96 3.22}
    {2 7 VSS 3.36 3.62}
    {2 8 VSS 3.76 3.90}
    {2 9 OUT 4.04 4.30}
    {2 10 VDD 4.44 4.70}
    {2 11 VSS 4.84 5.10}
    {2 12 VSS 5.24 5.38}
    {3 0 C1 0.56 0.82}
    {3 1 CB1 0.96 1.22}
    {3 2 C5 1.36 1.62}
    {3 3 CB5 1.76 2.02}
    {3 4 C14 2.16 2.42}
    {3 5 CB14 2.56 2.82}
    {3 6 C18 2.96 3.22}
    {3 7 CB18 3.36 3.62}
    {3 8 VSS 3.76 3.90}
    {3 9 OUT 4.04 4.30}
    {3 10 VDD 4.44 4.70}
    {3 11 VSS 4.84 5.10}
    {3 12 VSS 5.24 5.38}
    {4 0 C21 0.56 0.82}
    {4 1 CB21 0.96 1.22}
    {4 2 F2 1.36 1.62}
    {4 3 F2B 1.76 2.02}
    {4 4 F1 2.16 2.42}
    {4 5 F1B 2.56 2.82}
    {4 6 C16 2.96 3.22}
    {4 7 CB16 3.36 3.62}
    {4 8 VSS 3.76 3.90}
    {4 9 OUT 4.04 4.30}
    {4 10 VDD 4.44 4.70}
    {4 11 FINE 4.84 5.10}
    {4 12 VSS 5.24 5.38}
    {5 0 C23 0.56 0.82}
    {5 1 CB23 0.96 1.22}
    {5 2 F4 1.36 1.62}
    {5 3 F4B 1.76 2.02}
    {5 4 C8 2.16 2.42}
    {5 5 CB8 2.56 2.82}
    {5 6 VSS 2.96 3.22}
    {5 7 VSS 3.36 3.62}
    {5 8 VSS 3.76 3.90}
    {5 9 OUT 4.04 4.30}
    {5 10 VDD 4.44 4.70}
    {5 11 FINE 4.84 5.10}
    {5 12 VSS 5.24 5.38}
    {6 0 C19 0.56 0.82}
    {6 1 CB19 0.96 1.22}
    {6 2 F4 1.36 1.62}
    {6 3 F4B 1.76 2.02}
    {6 4 C28 2.16 2.42}
    {6 5 CB28 2.56 2.82}
    {6 6 VSS 2.96 3.22}
    {6 7 VSS 3.36 3.62}
    {6 8 VSS 3.76 3.90}
    {6 9 OUT 4.04 4.30}
    {6 10 VDD 4.44 4.70}
    {6 11 FINE 4.84 5.10}
    {6 12 VSS 5.24 5.38}
    {7 0 C15 0.56 0.82}
    {7 1 CB15 0.96 1.22}
    {7 2 C29 1.36 1.62}
    {7 3 CB29 1.76 2.02}
    {7 4 F2 2.16 2.42}
    {7 5 F2B 2.56 2.82}
    {7 6 C20 2.96 3.22}
    {7 7 CB20 3.36 3.62}
    {7 8 VSS 3.76 3.90}
    {7 9 OUT 4.04 4.30}
    {7 10 VDD 4.44 4.70}
    {7 11 FINE 4.84 5.10}
    {7 12 VSS 5.24 5.38}
    {8 0 C17 0.56 0.82}
    {8 1 CB17 0.96 1.22}
    {8 2 C25 1.36 1.62}
    {8 3 CB25 1.76 2.02}
    {8 4 C26 2.16 2.42}
    {8 5 CB26 2.56 2.82}
    {8 6 C22 2.96 3.22}
    {8 7 CB22 3.36 3.62}
    {8 8 VSS 3.76 3.90}
    {8 9 OUT 4.04 4.30}
    {8 10 VDD 4.44 4.70}
    {8 11 VSS 4.84 5.10}
    {8 12 VSS 5.24 5.38}
    {9 0 C31 0.56 0.82}
    {9 1 CB31 0.96 1.22}
    {9 2 C11 1.36 1.62}
    {9 3 CB11 1.76 2.02}
    {9 4 C4 2.16 2.42}
    {9 5 CB4 2.56 2.82}
    {9 6 C6 2.96 3.22}
    {9 7 CB6 3.36 3.62}
    {9 8 VSS 3.76 3.90}
    {9 9 OUT 4.04 4.30}
    {9 10 VDD 4.44 4.70}
    {9 11 VSS 4.84 5.10}
    {9 12 VSS 5.24 5.38}
    {10 0 C9 0.56 0.82}
    {10 1 CB9 0.96 1.22}
    {10 2 C13 1.36 1.62}
    {10 3 CB13 1.76 2.02}
    {10 4 C2 2.16 2.42}
    {10 5 CB2 2.56 2.82}
    {10 6 VSS 2.96 3.22}
    {10 7 VSS 3.36 3.62}
    {10 8 VSS 3.76 3.90}
    {10 9 OUT 4.04 4.30}
    {10 10 VDD 4.44 4.70}
    {10 11 VSS 4.84 5.10}
    {10 12 VSS 5.24 5.38}
    {11 0 VSS 0.56 0.82}
    {11 1 VSS 0.96 1.22}
    {11 2 VSS 1.36 1.62}
    {11 3 VSS 1.76 2.02}
    {11 4 VSS 2.16 2.42}
    {11 5 VSS 2.56 2.82}
    {11 6 VSS 2.96 3.22}
    {11 7 VSS 3.36 3.62}
    {11 8 VSS 3.76 3.90}
    {11 9 VSS 4.04 4.30}
    {11 10 VSS 4.44 4.70}
    {11 11 VSS 4.84 5.10}
    {11 12 VSS 5.24 5.38}
}
set joins {
    {XC27 ON C27}
    {XC27 ONB CB27}
    {XC27 DUMP VDD}
    {XC27 OUT OUT}
    {XC3 ON C3}
    {XC3 ONB CB3}
    {XC3 DUMP VDD}
    {XC3 OUT OUT}
    {XC12 ON C12}
    {XC12 ONB CB12}
    {XC12 DUMP VDD}
    {XC12 OUT OUT}
    {XC24 ON C24}
    {XC24 ONB CB24}
    {XC24 DUMP VDD}
    {XC24 OUT OUT}
    {XC7 ON C7}
    {XC7 ONB CB7}
    {XC7 DUMP VDD}
    {XC7 OUT OUT}
    {XC10 ON C10}
    {XC10 ONB CB10}
    {XC10 DUMP VDD}
    {XC10 OUT OUT}
    {XC30 ON C30}
    {XC30 ONB CB30}
    {XC30 DUMP VDD}
    {XC30 OUT OUT}
    {XC1 ON C1}
    {XC1 ONB CB1}
    {XC1 DUMP VDD}
    {XC1 OUT OUT}
    {XC5 ON C5}
    {XC5 ONB CB5}
    {XC5 DUMP VDD}
    {XC5 OUT OUT}
    {XC14 ON C14}
    {XC14 ONB CB14}
    {XC14 DUMP VDD}
    {XC14 OUT OUT}
    {XC18 ON C18}
    {XC18 ONB CB18}
    {XC18 DUMP VDD}
    {XC18 OUT OUT}
    {XC21 ON C21}
    {XC21 ONB CB21}
    {XC21 DUMP VDD}
    {XC21 OUT OUT}
    {XF2_1 ON F2}
    {XF2_1 ONB F2B}
    {XF2_1 DUMP VDD}
    {XF2_1 OUT FINE}
    {XF1_1 ON F1}
    {XF1_1 ONB F1B}
    {XF1_1 DUMP VDD}
    {XF1_1 OUT FINE}
    {XC16 ON C16}
    {XC16 ONB CB16}
    {XC16 DUMP VDD}
    {XC16 OUT OUT}
    {XC23 ON C23}
    {XC23 ONB CB23}
    {XC23 DUMP VDD}
    {XC23 OUT OUT}
    {XF4_1 ON F4}
    {XF4_1 ONB F4B}
    {XF4_1 DUMP VDD}
    {XF4_1 OUT FINE}
    {XF4_2 ON F4}
    {XF4_2 ONB F4B}
    {XF4_2 DUMP VDD}
    {XF4_2 OUT FINE}
    {XC8 ON C8}
    {XC8 ONB CB8}
    {XC8 DUMP VDD}
    {XC8 OUT OUT}
    {XC19 ON C19}
    {XC19 ONB CB19}
    {XC19 DUMP VDD}
    {XC19 OUT OUT}
    {XF4_3 ON F4}
    {XF4_3 ONB F4B}
    {XF4_3 DUMP VDD}
    {XF4_3 OUT FINE}
    {XF4_4 ON F4}
    {XF4_4 ONB F4B}
    {XF4_4 DUMP VDD}
    {XF4_4 OUT FINE}
    {XC28 ON C28}
    {XC28 ONB CB28}
    {XC28 DUMP VDD}
    {XC28 OUT OUT}
    {XC15 ON C15}
    {XC15 ONB CB15}
    {XC15 DUMP VDD}
    {XC15 OUT OUT}
    {XC29 ON C29}
    {XC29 ONB CB29}
    {XC29 DUMP VDD}
    {XC29 OUT OUT}
    {XF2_2 ON F2}
    {XF2_2 ONB F2B}
    {XF2_2 DUMP VDD}
    {XF2_2 OUT FINE}
    {XC20 ON C20}
    {XC20 ONB CB20}
    {XC20 DUMP VDD}
    {XC20 OUT OUT}
    {XC17 ON C17}
    {XC17 ONB CB17}
    {XC17 DUMP VDD}
    {XC17 OUT OUT}
    {XC25 ON C25}
    {XC25 ONB CB25}
    {XC25 DUMP VDD}
    {XC25 OUT OUT}
    {XC26 ON C26}
    {XC26 ONB CB26}
    {XC26 DUMP VDD}
    {XC26 OUT OUT}
    {XC22 ON C22}
    {XC22 ONB CB22}
    {XC22 DUMP VDD}
    {XC22 OUT OUT}
    {XC31 ON C31}
    {XC31 ONB CB31}
    {XC31 DUMP VDD}
    {XC31 OUT OUT}
    {XC11 ON C11}
    {XC11 ONB CB11}
    {XC11 DUMP VDD}
    {XC11 OUT OUT}
    {XC4 ON C4}
    {XC4 ONB CB4}
    {XC4 DUMP VDD}
    {XC4 OUT OUT}
    {XC6 ON C6}
    {XC6 ONB CB6}
    {XC6 DUMP VDD}
    {XC6 OUT OUT}
    {XC9 ON C9}
    {XC9 ONB CB9}
    {XC9 DUMP VDD}
    {XC9 OUT OUT}
    {XC13 ON C13}
    {XC13 ONB CB13}
    {XC13 DUMP VDD}
    {XC13 OUT OUT}
    {XC2 ON C2}
    {XC2 ONB CB2}
    {XC2 DUMP VDD}
    {XC2 OUT OUT}
}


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
