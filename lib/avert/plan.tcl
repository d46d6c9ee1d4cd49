# Unit array plan
package provide avert::plan 0.1

namespace eval ::avert::plan {
    variable columns 4
}

# Lay out the active units and the dummy ring
# Returns a dict: columns and rows of the whole grid with its ring, and
# slots, a list of {row column role} with role f<weight>, c<segment> or
# dummy. Row 0 and column 0 are the ring's, so the active units sit in rows
# 1 to rows-2 and columns 1 to columns-2.
proc ::avert::plan::grid {fine coarse} {
    variable columns
    foreach {name value} [list fine $fine coarse $coarse] {
        if {![string is integer -strict $value] || $value < 1} {
            error "array plan: $name must be a whole number of at least 1, got '$value'"
        }
    }
    if {$fine != 3} {
        error "array plan: the fine bits are placed for 3 fine bits only, got $fine"
    }
    set segments [expr {(1 << $coarse) - 1}]
    set units [expr {(1 << $fine) - 1 + $segments}]

    # Round the rows up to an even count
    set rows [expr {($units + $columns - 1) / $columns}]
    incr rows [expr {$rows % 2}]

    # Pair every slot with its mirror about the centre
    set roles [dict create]
    set mirror [list [expr {$rows - 1}] [expr {$columns - 1}]]
    set centre_row [expr {$rows / 2}]
    set centre_column [expr {$columns / 2}]

    # Place the 4-unit bit on the four centre slots
    foreach {row column} [list \
            [expr {$centre_row - 1}] [expr {$centre_column - 1}] \
            [expr {$centre_row - 1}] $centre_column \
            $centre_row [expr {$centre_column - 1}] \
            $centre_row $centre_column] {
        dict set roles [list $row $column] f4
    }

    # Place the 2-unit bit as a mirrored pair above and below
    set above [list [expr {$centre_row - 2}] [expr {$centre_column - 1}]]
    dict set roles $above f2
    dict set roles [reflect $above $mirror] f2

    # Place the 1-unit bit beside it, its mirror stays a dummy
    set beside [list [expr {$centre_row - 2}] $centre_column]
    dict set roles $beside f1
    dict set roles [reflect $beside $mirror] dummy

    # Order the free pairs from the centre out
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set slot [list $row $column]
            set other [reflect $slot $mirror]
            if {[dict exists $roles $slot] || [compare $slot $other] >= 0} {
                continue
            }
            lappend pairs [list [distance $slot $rows $columns] $slot $other]
        }
    }
    set pairs [lsort -real -index 0 [lsort -index 1 $pairs]]

    # Alternate consecutive segments about the centre
    set segment 0
    foreach pair $pairs {
        foreach slot [lrange $pair 1 2] {
            incr segment
            dict set roles $slot [expr {$segment <= $segments ? "c$segment" : "dummy"}]
        }
    }
    if {$segment < $segments} {
        error "array plan: $rows by $columns slots hold too few units for $units"
    }

    # Add the ring and shift every slot into it
    set slots {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set inner [list [expr {$row - 1}] [expr {$column - 1}]]
            set role dummy
            if {[dict exists $roles $inner]} {
                set role [dict get $roles $inner]
            }
            lappend slots [list $row $column $role]
        }
    }
    return [dict create rows [expr {$rows + 2}] columns [expr {$columns + 2}] slots $slots]
}

# Reflect a slot through the centre
proc ::avert::plan::reflect {slot last} {
    return [list [expr {[lindex $last 0] - [lindex $slot 0]}] [expr {[lindex $last 1] - [lindex $slot 1]}]]
}

# Order two slots row first
proc ::avert::plan::compare {first second} {
    foreach a $first b $second {
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

# Measure a slot's distance from the centre
# Each axis is scaled to its half extent, so a corner slot is near 1.41
# whatever the cell's aspect ratio.
proc ::avert::plan::distance {slot rows columns} {
    lassign [position $slot $rows $columns] x y
    return [expr {hypot($x, $y)}]
}

# Place a slot on axes of -1 to 1 across the active units
proc ::avert::plan::position {slot rows columns} {
    lassign $slot row column
    set x [expr {($column - ($columns - 1) / 2.0) / ($columns / 2.0)}]
    set y [expr {($row - ($rows - 1) / 2.0) / ($rows / 2.0)}]
    return [list $x $y]
}

# Return the active slots of each role
proc ::avert::plan::members {plan} {
    set members [dict create]
    foreach slot [dict get $plan slots] {
        lassign $slot row column role
        if {$role ne "dummy"} {
            dict lappend members $role [list $row $column]
        }
    }
    return $members
}

# Largest running first moment of the coarse segments
# Returns {moment segments}: the largest distance of the summed positions
# from the centre as segments 1, 2, ... switch on, in units of position,
# and the count where it occurs. A linear gradient turns this moment into
# INL, so a plan whose pairs alternate about the centre keeps it within one
# unit's offset.
proc ::avert::plan::centroid_error {plan} {
    set members [members $plan]
    set rows [expr {[dict get $plan rows] - 2}]
    set columns [expr {[dict get $plan columns] - 2}]
    set sum_x 0.0
    set sum_y 0.0
    set worst {0.0 0}
    for {set segment 1} {[dict exists $members c$segment]} {incr segment} {
        lassign [lindex [dict get $members c$segment] 0] row column
        lassign [position [list [expr {$row - 1}] [expr {$column - 1}]] $rows $columns] x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set moment [expr {hypot($sum_x, $sum_y)}]
        if {$moment > [lindex $worst 0] + 1e-12} {
            set worst [list $moment $segment]
        }
    }
    return $worst
}

# INL of a gradient across the active units
# direction is x, y or quadratic. A linear gradient changes the unit current
# by 1 % from one edge of the active units to the other, and the quadratic
# one by 1 % from the centre to a corner. Returns the largest |INL| in LSB
# against the end-point line.
proc ::avert::plan::gradient_inl {plan direction} {
    package require avert::linearity
    set rows [expr {[dict get $plan rows] - 2}]
    set columns [expr {[dict get $plan columns] - 2}]

    # Sum the unit currents of each role
    set currents [dict create]
    foreach slot [dict get $plan slots] {
        lassign $slot row column role
        if {$role eq "dummy"} {
            continue
        }
        lassign [position [list [expr {$row - 1}] [expr {$column - 1}]] $rows $columns] x y
        switch -- $direction {
            x {set current [expr {1 + 0.005 * $x}]}
            y {set current [expr {1 + 0.005 * $y}]}
            quadratic {set current [expr {1 + 0.01 * ($x * $x + $y * $y) / 2}]}
            default {error "gradient direction '$direction' is not x, y or quadratic"}
        }
        if {![dict exists $currents $role]} {
            dict set currents $role 0.0
        }
        dict set currents $role [expr {[dict get $currents $role] + $current}]
    }

    # Weigh a coarse unit by R1 + R2, eight fine steps
    set fine [lmap role {f1 f2 f4} {dict get $currents $role}]
    set coarse {}
    for {set segment 1} {$segment <= 31} {incr segment} {
        lappend coarse [expr {8 * [dict get $currents c$segment]}]
    }
    set outputs [::avert::linearity::transfer 0.0 $fine $coarse]
    return [dict get [::avert::linearity::measures $outputs] inl_lsb]
}
