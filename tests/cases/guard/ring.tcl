# Guard ring case helpers

namespace eval ring {
    namespace path ::avert::draw
    variable width 0.3
}

# Draw a p+ tap ring under li and metal1
# A gap of one tap width can be left in the top side at a given x. The li
# and metal1 stay whole over the gap, because metal must not close a ring.
proc ring::draw {x0 y0 x1 y1 {gap ""}} {
    variable width
    set top [expr {$y1 - $width}]
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y0 $x1 $y1] \
        [list $x0 $top $x1 $y1]]

    # Paint the tap, leaving the gap
    foreach side [lrange $sides 0 2] {
        rect psd {*}$side
    }
    if {$gap eq ""} {
        rect psd {*}[lindex $sides 3]
    } else {
        rect psd $x0 $top $gap $y1
        rect psd [expr {$gap + $width}] $top $x1 $y1
    }

    # Cover every side with li and metal1
    foreach side $sides {
        rect li {*}$side
        rect m1 {*}$side
    }

    # Contact the bottom side
    set bottom [expr {$y0 + 0.065}]
    rect psc [expr {$x0 + 0.5}] $bottom [expr {$x1 - 0.5}] [expr {$bottom + 0.17}]
    rect mcon [expr {$x0 + 0.5}] $bottom [expr {$x1 - 0.5}] [expr {$bottom + 0.17}]
}

# Draw small nfets with their gate corners at the given points
proc ring::fets {corners} {
    begin
    set slot 0
    foreach corner $corners {
        incr slot
        stage m$slot $slot 0.42 0.5 0 0
    }
    set slot 0
    foreach corner $corners {
        incr slot
        place m$slot {*}$corner
    }
}

# Label VSS on a metal1 box
proc ring::vss {x0 y0 x1 y1} {
    pin VSS metal1 [list $x0 $y0 $x1 $y1] 1
}
