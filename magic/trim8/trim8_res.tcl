# written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
set cell trim8_res
set res_w 0.69
set res_l 37.33


# Pick the kit generator for the width
set res_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
set res_device ""
foreach {width suffix} $res_widths {
    if {abs($res_w - $width) < 0.0005} {
        set res_device sky130_fd_pr__res_xhigh_po_$suffix
    }
}
if {$res_device eq ""} {
    error "trim8_res: res_w $res_w is not a res_xhigh_po width (0.35 0.69 1.41 2.85 5.73)"
}

# The generator centres the body on the box, so an odd number of 5 nm steps
# would put both ends off grid. Refuse such lengths instead of letting Magic round them.
set res_steps [expr {$res_l / 0.01}]
if {abs($res_steps - round($res_steps)) > 1e-6} {
    error "trim8_res: res_l $res_l is not on the 0.01 um grid"
}

# Draw the resistor with its p+ guard ring
set params [sky130::${res_device}_defaults]
dict set params w $res_w
dict set params l $res_l
dict set params guard 1
dict set params viagl 100
dict set params viagr 100
box values 0 0 0 0
sky130::${res_device}_draw $params

# The generator's snap call leaves Magic in other units. The kit helpers
# below read the box in internal units, so switch back first.
units internal

namespace eval resistor {
    namespace path ::avert::draw
}

proc resistor::finish {} {
    global res_w res_l res_device

    # Find the end pads
    set half_width [expr {$res_w / 2.0}]
    set reach [expr {$res_l / 2.0 + 5.0}]
    set pads [list [extent metal1 -$half_width 0 $half_width $reach] \
                  [extent metal1 -$half_width -$reach $half_width 0]]

    # Lift each end pad to metal2
    foreach pad $pads {
        lassign $pad left bottom right top
        rect metal2 $left $bottom $right $top
        setbox -0.13 [expr {$bottom + 0.06}] 0.13 [expr {$top - 0.06}]
        sky130::via1_draw
    }

    # Label the ports
    pin A metal2 [lindex $pads 0] 1
    pin B metal2 [lindex $pads 1] 2

    # Label the left ring strip
    set left [lindex [extent metal1 -$reach -$reach $reach $reach] 0]
    pin VSS metal1 [list $left -1 [expr {$left + 0.23}] 1] 3

    puts "trim8_res: $res_device w=$res_w l=$res_l"
}

resistor::finish
