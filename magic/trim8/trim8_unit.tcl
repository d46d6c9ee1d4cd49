# written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
set src_w 0.79
set src_l 44.925
set src_stack 3
set cas_w 1.0
set cas_l 4.0
set sw_w 0.42
set sw_l 0.5


namespace eval trim8_unit {
    variable park 1000.0
    variable device [dict create]
}

# Round to the 5 nm grid
proc trim8_unit::to_grid {x} {
    return [expr {round($x / 0.005) * 0.005}]
}

proc trim8_unit::up_to_grid {x} {
    return [expr {ceil($x / 0.005 - 1e-6) * 0.005}]
}

proc trim8_unit::um {x} {
    return [format %.3fum [to_grid $x]]
}

proc trim8_unit::setbox {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc trim8_unit::rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

proc trim8_unit::middle {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Measure one layer inside a window
proc trim8_unit::extent {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    select clear
    if {$layer eq ""} {select area} else {select area $layer}
    set bbox [select bbox]
    select clear
    if {[llength $bbox] != 4} {
        error "trim8_unit: no $layer in window $x0 $y0 $x1 $y1"
    }
    return [lmap value $bbox {magic::i2u $value}]
}

# Move all paint inside a window
proc trim8_unit::shift {x0 y0 x1 y1 dx dy} {
    setbox $x0 $y0 $x1 $y1
    select clear
    select area
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
}

# Draw, measure and park one nfet
# The kit generator draws at the origin whatever the box, so every device
# is measured there and parked far above until all positions are known.
proc trim8_unit::stage {name slot w l topc botc} {
    variable park
    variable device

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

    # Measure from the gate corner
    set reach [expr {$l + $w + 10.0}]
    lassign [extent nfet -$reach -$reach $reach $reach] gx0 gy0 gx1 gy1
    set boxes [dict create \
        all [extent "" -$reach -$reach $reach $reach] \
        head [extent polycont -$reach -$reach $reach $reach] \
        poly [extent poly -$reach -$reach $reach $reach] \
        left [extent ndiffc -$reach $gy0 $gx0 $gy1] \
        right [extent ndiffc $gx1 $gy0 $reach $gy1]]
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
proc trim8_unit::place {name x y} {
    variable park
    variable device
    set reach [dict get $device $name reach]
    set base [expr {[dict get $device $name slot] * $park}]
    shift -$reach [expr {$base - $reach}] [expr {2 * $reach}] [expr {$base + 2 * $reach}] \
        $x [expr {$y - $base}]
    dict set device $name at [list $x $y]
}

# Look up a measured box, relative or placed
proc trim8_unit::size {name key} {
    variable device
    return [dict get $device $name $key]
}

proc trim8_unit::part {name key} {
    variable device
    lassign [dict get $device $name at] x y
    lassign [dict get $device $name $key] x0 y0 x1 y1
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc trim8_unit::draw {} {
    variable device

    # Stage the devices
    set part_l [regsub {\.?0+$} [format %.3f [to_grid [expr {double($::src_l) / $::src_stack}]]] ""]
    set sources {}
    for {set index 1} {$index <= $::src_stack} {incr index} {
        lappend sources source$index
        stage source$index $index $::src_w $part_l 1 0
    }
    set slot $::src_stack
    stage cascode [incr slot] $::cas_w $::cas_l 0 1
    stage on [incr slot] $::sw_w $::sw_l 1 0
    stage off [incr slot] $::sw_w $::sw_l 1 0
    set first [lindex $sources 0]
    set last [lindex $sources end]

    # Tap and VSS rail heights
    set tap_bottom 0.16
    set tap_top 0.33
    set vss_box [list 0 0.13 0 0.36]

    # Keep diffusion and tap this far from the side edges, so that the
    # implants of abutting cells stay inside the cell and 0.38 apart.
    set margin 0.32

    # Chain the source parts on shared drain columns unless the gates clash
    set shared [expr {[lindex [middle [size $first right]] 0] - [lindex [middle [size $first left]] 0]}]
    set poly_pitch [expr {[lindex [size $first poly] 2] + 0.21 - [lindex [size $first poly] 0]}]
    set head_pitch [expr {[lindex [size $first head] 2] + 0.33 - [lindex [size $first head] 0]}]
    set source_x [up_to_grid [expr {$margin - [lindex [size $first all] 0]}]]
    set part_x [list $source_x]
    foreach name [lrange $sources 1 end] {
        lappend part_x [up_to_grid [expr {[lindex $part_x end] + max($shared, $poly_pitch, $head_pitch)}]]
    }

    # Order source, cascode and switches
    set cascode_x [up_to_grid [expr {[lindex $part_x end] + [lindex [size $last all] 2] + 0.27
        - [lindex [size cascode all] 0]}]]
    set on_x [up_to_grid [expr {$cascode_x + [lindex [size cascode all] 2] + 0.27
        - [lindex [size on all] 0]}]]

    # Share the switch source column unless the gate heads clash
    set shared [expr {[lindex [middle [size on right]] 0] - [lindex [middle [size off left]] 0]}]
    set poly_pitch [expr {[lindex [size on poly] 2] + 0.21 - [lindex [size off poly] 0]}]
    set head_pitch [expr {[lindex [size on head] 2] + 0.33 - [lindex [size off head] 0]}]
    set off_x [up_to_grid [expr {$on_x + max($shared, $poly_pitch, $head_pitch)}]]

    # Find the gate baseline above the tap
    # The cascode gate contact sits under it, and licon.9 with psdm.5a
    # keeps that contact 0.235 um from the tap.
    set cascode_bottom [lindex [size cascode all] 1]
    set cascode_head [lindex [size cascode head] 1]
    set source_bottom [lindex [size $first all] 1]
    set base [up_to_grid [expr {max($tap_top + 0.075 - $cascode_bottom, $tap_top + 0.235 - $cascode_head,
        [lindex $vss_box 3] + 0.17 - $cascode_head, $tap_top + 0.27,
        $tap_top + 0.075 - $source_bottom)}]]

    # Lift the switches over the drain link
    set link_top [expr {$base + 0.17}]
    set pair_y [up_to_grid [expr {$link_top + 0.25 - [lindex [size on left] 1]}]]

    # Place the devices
    foreach name $sources x $part_x {
        place $name $x $base
    }
    place cascode $cascode_x $base
    place on $on_x $pair_y
    place off $off_x $pair_y

    # Space the switch gate vias
    set on_head [part on head]
    set off_head [part off head]
    lassign [middle $on_head] on_via_x head_y
    set off_via_x [lindex [middle $off_head] 0]
    set spread [expr {max(0.0, 0.5 - ($off_via_x - $on_via_x)) / 2.0}]
    set on_via_x [up_to_grid [expr {$on_via_x - $spread}]]
    set off_via_x [up_to_grid [expr {$off_via_x + $spread}]]
    set gate_via_y [up_to_grid [expr {$head_y + 0.2}]]

    # Keep OUT and DUMP stripes clear of the gate stacks
    set out_right [to_grid [expr {min([lindex [middle [part on left]] 0] + 0.13, $on_via_x - 0.28)}]]
    set dump_left [up_to_grid [expr {max([lindex [middle [part off right]] 0] - 0.13, $off_via_x + 0.28)}]]

    # Lift VB above the switch gate vias if needed
    lassign [part $first head] head_x0 head_y0 head_x1 head_y1
    set vb_bottom [up_to_grid [expr {max($head_y0 - 0.03, $gate_via_y + 0.27)}]]
    set vb_top [expr {$vb_bottom + 0.23}]

    # Round up to 0.46 um columns and 0.34 um rows
    set width_need [expr {max([lindex [part off all] 2] + $margin, $dump_left + 0.33)}]
    set height_need [expr {max($vb_top + 0.07, $gate_via_y + 1.31)}]
    foreach name [list {*}$sources cascode on off] {
        set height_need [expr {max($height_need, [lindex [part $name all] 3] + 0.105)}]
    }
    set width [expr {ceil($width_need / 0.46 - 1e-6) * 0.46}]
    set height [expr {ceil($height_need / 0.34 - 1e-6) * 0.34}]

    # Collect the port shapes
    lassign [part cascode head] cas_x0 cas_y0 cas_x1 cas_y1
    lset vss_box 2 $width
    set vcas_box [list 0 [expr {$cas_y0 - 0.03}] $width [expr {$cas_y1 + 0.03}]]
    set vb_box [list 0 $vb_bottom $width $vb_top]
    set off_bar [list 0.15 [expr {$height - 0.49}] [expr {$width - 0.15}] [expr {$height - 0.15}]]
    set on_bar [list 0.15 [expr {$height - 1.13}] [expr {$width - 0.15}] [expr {$height - 0.79}]]
    set out_box [list [expr {$out_right - 0.26}] 0 $out_right $height]
    set dump_box [list $dump_left 0 [expr {$dump_left + 0.26}] $height]

    # Draw the tap and VSS rail
    rect psd $margin $tap_bottom [expr {$width - $margin}] $tap_top
    rect li 0 $tap_bottom $width $tap_top
    rect psc 0.45 $tap_bottom [expr {$width - 0.45}] $tap_top
    rect mcon 0.45 $tap_bottom [expr {$width - 0.45}] $tap_top
    rect m1 {*}$vss_box

    # Tie the source column to the tap
    lassign [part $first left] x0 - x1 -
    rect li $x0 $tap_bottom $x1 [expr {$base + 0.1}]

    # Bridge the source part columns where the gate heads set them apart
    foreach lower [lrange $sources 0 end-1] upper [lrange $sources 1 end] {
        lassign [part $lower right] x0 y0 gap_x0 y1
        lassign [part $upper left] gap_x1 - x1 -
        if {$gap_x1 > $gap_x0 + 1e-6} {
            rect ndiff $gap_x0 $base $gap_x1 [expr {$base + $::src_w}]
            rect li $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]
        }
    }

    # Link source drain to cascode source
    set x0 [lindex [part $last right] 0]
    set x1 [lindex [part cascode left] 2]
    rect li $x0 $base $x1 [expr {$base + min($::src_w, $::cas_w)}]

    # Fill the column between the switches
    lassign [part on right] x0 y0 - y1
    set x1 [lindex [part off left] 2]
    rect ndiff [expr {$on_x + $::sw_l}] $pair_y $off_x [expr {$pair_y + $::sw_w}]
    rect ndiffc $x0 $y0 $x1 $y1
    rect li $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]

    # Link cascode drain to the switch sources
    set x0 [lindex [part cascode right] 0]
    lassign [part off left] column_x0 column_y0 column_x1 -
    rect li $x0 $base $column_x1 $link_top
    rect li $column_x0 $base $column_x1 [expr {$column_y0 + 0.1}]

    # Draw the VCAS rail on the cascode gate
    rect mcon $cas_x0 $cas_y0 $cas_x1 $cas_y1
    rect m1 {*}$vcas_box

    # Draw the VB rail on the source gates
    foreach name $sources {
        lassign [part $name head] head_x0 head_y0 head_x1 head_y1
        rect li $head_x0 $head_y0 $head_x1 [expr {$vb_top - 0.03}]
        rect mcon $head_x0 [expr {$vb_bottom + 0.03}] $head_x1 [expr {$vb_top - 0.03}]
    }
    rect m1 {*}$vb_box

    # Take the switch gates up to their bars
    foreach head [list $on_head $off_head] via_x [list $on_via_x $off_via_x] bar [list $on_bar $off_bar] {
        setbox {*}$head
        sky130::mcon_draw horz
        setbox [expr {$via_x - 0.13}] [expr {$gate_via_y - 0.13}] \
            [expr {$via_x + 0.13}] [expr {$gate_via_y + 0.13}]
        sky130::via1_draw
        set bar_y [lindex [middle $bar] 1]
        rect m2 [expr {$via_x - 0.14}] [expr {$gate_via_y - 0.18}] \
            [expr {$via_x + 0.14}] [expr {$bar_y + 0.19}]
        setbox [expr {$via_x - 0.14}] [expr {$bar_y - 0.14}] [expr {$via_x + 0.14}] [expr {$bar_y + 0.14}]
        sky130::via2_draw
        rect m3 {*}$bar
    }

    # Take the switch drains to their stripes
    foreach column [list [part on left] [part off right]] stripe [list $out_box $dump_box] {
        setbox {*}$column
        sky130::mcon_draw vert
        lassign [middle $column] column_x column_y
        set via_x [lindex [middle $stripe] 0]
        rect m1 [expr {min($via_x, $column_x) - 0.115}] [expr {$column_y - 0.13}] \
            [expr {max($via_x, $column_x) + 0.115}] [expr {$column_y + 0.13}]
        setbox [expr {$via_x - 0.13}] [expr {$column_y - 0.13}] \
            [expr {$via_x + 0.13}] [expr {$column_y + 0.13}]
        sky130::via1_draw
        rect m2 {*}$stripe
    }

    # Label the ports
    set index 0
    foreach {name layer box} [list VB metal1 $vb_box VCAS metal1 $vcas_box \
            ON metal3 $on_bar ONB metal3 $off_bar OUT metal2 $out_box \
            DUMP metal2 $dump_box VSS metal1 $vss_box] {
        setbox {*}$box
        label $name c $layer
        port make [incr index]
    }

    # Fix the abutment box
    setbox 0 0 $width $height
    property FIXED_BBOX [box values]
    puts "trim8_unit: [format %.2f $width] x [format %.2f $height] um"
}

trim8_unit::draw
