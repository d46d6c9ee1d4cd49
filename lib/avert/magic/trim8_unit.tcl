# trim8 unit and dummy cell layout

namespace eval unit {
    namespace path ::avert::draw
}

proc unit::draw {cell dummy} {
    if {$::src_stack % 2 == 0} {
        error "$cell: an even source stack ends on the left, away from the cascode"
    }
    begin

    # Stage the devices
    set part_l [regsub {\.?0+$} [format %.3f [to_grid [expr {double($::src_l) / $::src_stack}]]] ""]
    set fingers {}
    for {set index 1} {$index <= $::src_stack} {incr index} {
        lappend fingers source$index
        stage source$index $index $::src_w $part_l 0 0
    }
    set slot $::src_stack
    stage cascode [incr slot] $::cas_w $::cas_l 1 0
    stage on [incr slot] $::sw_w $::sw_l 1 0
    stage off [incr slot] $::sw_w $::sw_l 1 0
    set first [lindex $fingers 0]

    # Keep diffusion this far from the side edges, so that abutting
    # cells keep 0.27 um between their diffusions.
    set margin 0.2

    # Tap and VSS rail heights
    set tap_bottom 0.16
    set tap_top 0.33
    set vss_box [list 0 0.1 0 0.39]
    set band_bottom [expr {[lindex $vss_box 3] + 0.14}]

    # Stack the fingers under one poly sheet
    set gate_x [up_to_grid [expr {$margin - [lindex [size $first all] 0]}]]
    set pitch [expr {$::src_w + 0.27}]
    set finger_y [list [expr {$tap_top + 0.27}]]
    foreach name [lrange $fingers 1 end] {
        lappend finger_y [to_grid [expr {[lindex $finger_y end] + $pitch}]]
    }
    set stack_top [expr {[lindex $finger_y end] + $::src_w}]
    foreach name $fingers y $finger_y {
        place $name $gate_x $y
    }
    set width [up_to_grid [expr {[lindex [part $first all] 2] + $margin}]]

    # Put the VB gate contact on top of the sheet
    # licon.14 keeps a poly contact 0.19 um from diffusion.
    set vb_contact [list [expr {$gate_x + 0.6}] [expr {$stack_top + 0.19}] \
        [expr {$gate_x + 1.6}] [expr {$stack_top + 0.36}]]
    set sheet_top [expr {[lindex $vb_contact 3] + 0.08}]

    # Place the cascode at the right end, its source above the last finger
    set cascode_y [up_to_grid [expr {$sheet_top + 0.21 - [lindex [size cascode poly] 1]}]]
    set cascode_x [to_grid [expr {[lindex [part [lindex $fingers end] right] 0]
        - [lindex [size cascode right] 0]}]]
    place cascode $cascode_x $cascode_y

    # Lift the switches over the drain link
    set link [list 0 $cascode_y 0 [expr {$cascode_y + 0.17}]]
    set switch_y [up_to_grid [expr {[lindex $link 3] + 0.17 - [lindex [size on left] 1] + 0.08}]]

    # Pair the switches on a shared middle column, clear of the cascode
    set shared [expr {[lindex [middle [size on right]] 0] - [lindex [middle [size off left]] 0]}]
    set head_pitch [expr {[lindex [size on head] 2] + 0.5 - [lindex [size off head] 0]}]
    set off_x [down_to_grid [expr {[lindex [part cascode all] 0] - 0.9 - [lindex [size off all] 2]}]]
    set on_x [down_to_grid [expr {$off_x - max($shared, $head_pitch)}]]
    place on $on_x $switch_y
    place off $off_x $switch_y

    # Set the pad row above the gate heads
    set head_top [lindex [part cascode head] 3]
    foreach name {on off} {
        set head_top [expr {max($head_top, [lindex [part $name head] 3])}]
    }
    set pad_y [up_to_grid [expr {$head_top + 0.1}]]
    set height [up_to_grid [expr {$pad_y + 0.16 + 0.05}]]

    # Find the terminal columns
    set out_column [part on left]
    set dump_column [part off right]
    set out_x [to_grid [expr {[lindex $out_column 0] - 0.4}]]
    set dump_x [to_grid [expr {[lindex $dump_column 2] + 0.4}]]
    set on_x_pad [lindex [middle [part on head]] 0]
    set off_x_pad [lindex [middle [part off head]] 0]
    set vcas_x [lindex [middle [part cascode head]] 0]
    set vb_x [expr {[lindex $vb_contact 0] + 0.3}]
    set vss_x 0.5

    # Draw the tap and VSS rail
    lset vss_box 2 $width
    rect psd 0 $tap_bottom $width $tap_top
    rect li 0 $tap_bottom $width $tap_top
    rect psc 0.45 $tap_bottom [expr {$width - 0.45}] $tap_top
    rect mcon 0.45 $tap_bottom [expr {$width - 0.45}] $tap_top
    rect m1 {*}$vss_box

    # Draw the poly sheet and its contact
    set gate_box [part $first gate]
    rect poly [lindex $gate_box 0] [expr {[lindex $finger_y 0] - 0.13}] [lindex $gate_box 2] $sheet_top
    lassign $vb_contact x0 y0 x1 y1
    rect li [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    rect pc {*}$vb_contact

    # Join the fingers at alternate ends
    # Odd joins take the right columns, even joins the left ones.
    for {set index 0} {$index < [llength $fingers] - 1} {incr index} {
        set side [expr {$index % 2 == 0 ? "right" : "left"}]
        lassign [part [lindex $fingers $index] $side] x0 y0 x1 -
        lassign [part [lindex $fingers [expr {$index + 1}]] $side] - - - y1
        rect li $x0 $y0 $x1 $y1
    }

    # Tie the first finger to the tap
    lassign [part $first left] x0 y0 x1 -
    rect li $x0 $tap_bottom $x1 [expr {$y0 + 0.1}]

    # Link the last finger to the cascode source
    lassign [part [lindex $fingers end] right] x0 y0 x1 -
    set y1 [lindex [part cascode right] 3]
    rect li $x0 $y0 $x1 $y1

    # Link the cascode drain to the switch middle column
    lassign [part cascode left] x0 - x1 -
    lassign [part on right] column_x0 column_y0 column_x1 -
    rect li $column_x0 [lindex $link 1] $x1 [lindex $link 3]
    rect li $column_x0 [lindex $link 1] $column_x1 [expr {$column_y0 + 0.1}]

    # Fill the shared diffusion between the switches
    lassign [part on right] x0 y0 - y1
    set x1 [lindex [part off left] 2]
    rect ndiff [lindex [part on gate] 2] $switch_y [lindex [part off gate] 0] [expr {$switch_y + $::sw_w}]
    rect ndiffc $x0 $y0 $x1 $y1
    rect li $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]

    # Jog the switch drains outward and up to the pads
    lassign $out_column x0 y0 x1 y1
    rect li [expr {$out_x - 0.085}] $y0 $x1 $y1
    rect li [expr {$out_x - 0.085}] $y0 [expr {$out_x + 0.085}] [expr {$pad_y + 0.085}]
    lassign $dump_column x0 y0 x1 y1
    rect li $x0 $y0 [expr {$dump_x + 0.085}] $y1
    rect li [expr {$dump_x - 0.085}] $y0 [expr {$dump_x + 0.085}] [expr {$pad_y + 0.085}]

    # Take the gate heads up to the pads
    foreach name {on off cascode} {
        lassign [part $name head] x0 y0 x1 y1
        rect li [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
        set x [lindex [middle [part $name head]] 0]
        rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] [expr {$pad_y + 0.085}]
    }
    rect li [expr {$vb_x - 0.085}] [lindex $vb_contact 1] [expr {$vb_x + 0.085}] [expr {$pad_y + 0.085}]

    # Draw the pads, with stubs down across the track band
    set stub_bottom $band_bottom
    set band_top [expr {$pad_y - 0.16 - 0.14}]
    set stubs [list ON $on_x_pad ONB $off_x_pad OUT $out_x DUMP $dump_x]
    foreach {name x} $stubs {
        contact $x $pad_y
        rect m2 [expr {$x - 0.13}] $stub_bottom [expr {$x + 0.13}] [expr {$pad_y + 0.16}]
    }
    contact $vb_x $pad_y [expr {!$dummy}]
    contact $vcas_x $pad_y [expr {!$dummy}]

    # Run the VB, VCAS and VSS columns over the whole height
    set columns [list VB $vb_x VCAS $vcas_x VSS $vss_x]
    foreach {name x} $columns {
        rect m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] $height
    }
    via1 $vss_x [lindex [middle $vss_box] 1]

    # Tie every node of a dummy to VSS
    if {$dummy} {
        set left [part $first left]
        set right [part $first right]
        rect li [lindex $left 0] $tap_bottom [lindex $left 2] [lindex [part [lindex $fingers end] left] 3]
        rect li [lindex $right 0] $tap_bottom [lindex $right 2] [lindex [part cascode right] 3]
        lassign [part cascode right] - - x1 -
        rect li $column_x0 [lindex $link 1] $x1 [lindex $link 3]
        rect m1 [expr {$vss_x - 0.145}] [expr {$pad_y - 0.16}] [expr {$vcas_x + 0.145}] [expr {$pad_y + 0.16}]
        via1 $vss_x $pad_y
    }

    # Label the ports
    if {$dummy} {
        pin VSS metal1 $vss_box 1
    } else {
        set index 0
        foreach {name x} $columns {
            if {$name ne "VSS"} {
                pin $name metal2 [list [expr {$x - 0.14}] 0 [expr {$x + 0.14}] $height] [incr index]
            }
        }
        foreach {name x} $stubs {
            pin $name metal2 [list [expr {$x - 0.13}] $stub_bottom [expr {$x + 0.13}] [expr {$pad_y + 0.16}]] [incr index]
        }
        pin VSS metal1 $vss_box [incr index]
    }

    outline $width $height
    puts "$cell: [format %.2f $width] x [format %.2f $height] um, track band [format %.2f $band_bottom] to [format %.2f $band_top] um"
}

unit::draw $cell $dummy
