# Unit array plan
package provide avert::plan 0.1

namespace eval ::avert::plan {
    variable columns 4

    # Swap trials of one order search
    variable limit 20000

    # Searched orders by rows, columns and segments
    variable orders [dict create]
}

# Lay out the active units and the dummy ring
# Returns a dict: columns and rows of the whole grid with its ring, fine and
# coarse, slots, a list of {row column role} with role f<weight>,
# c<segment>, spare or dummy, and spare, the {row column} of a spare slot
# that sits beside a coarse segment. Row 0 and column 0 are the ring's, so
# the active units sit in rows 1 to rows-2 and columns 1 to columns-2. An
# active slot that holds no unit is a spare and is drawn as a dummy.
proc ::avert::plan::grid {fine coarse {columns ""} {rows ""}} {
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

    # Take the configured grid or size it
    if {($columns eq "") != ($rows eq "")} {
        error "array plan: columns and rows come together, got columns '$columns' and rows '$rows'"
    }
    if {$columns eq ""} {
        set columns $::avert::plan::columns
        set rows [expr {($units + $columns - 1) / $columns}]
        incr rows [expr {$rows % 2}]
    }
    foreach {name value} [list columns $columns rows $rows] {
        if {![string is integer -strict $value] || $value < 1} {
            error "array plan: $name must be a whole number of at least 1, got '$value'"
        }
    }
    if {$rows * $columns <= $units} {
        if {$rows * $columns < $units} {
            error "array plan: $rows rows by $columns columns hold [expr {$rows * $columns}] units, the configuration needs $units"
        }
        error "array plan: $rows rows by $columns columns hold the $units units with no spare slot"
    }
    if {$rows % 2 || $columns % 2 || $rows < 4} {
        error "array plan: the fine bits are centred on an even count of at least 4 rows and 2 columns, got $rows rows by $columns columns"
    }

    # Place the 4-unit bit on the four centre slots
    set roles [dict create]
    set mirror [list [expr {$rows - 1}] [expr {$columns - 1}]]
    set centre_row [expr {$rows / 2}]
    set centre_column [expr {$columns / 2}]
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

    # Place the 1-unit bit beside it
    dict set roles [list [expr {$centre_row - 2}] $centre_column] f1

    # Order the segments over the free slots
    set free {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $roles [list $row $column]]} {
                lappend free [list $row $column]
            }
        }
    }
    variable orders
    set key [list $rows $columns $segments]
    if {![dict exists $orders $key]} {
        variable limit
        dict set orders $key [search $roles $free $segments $rows $columns $limit]
    }
    set segment 0
    foreach slot [dict get $orders $key] {
        incr segment
        dict set roles $slot [expr {$segment <= $segments ? "c$segment" : "spare"}]
    }

    # Add the ring and shift every slot into it
    set slots {}
    set spare {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set inner [list [expr {$row - 1}] [expr {$column - 1}]]
            set role dummy
            if {[dict exists $roles $inner]} {
                set role [dict get $roles $inner]
            }
            lappend slots [list $row $column $role]
            if {$role eq "spare" && $spare eq "" && [beside $roles $inner c*] ne ""} {
                set spare [list $row $column]
            }
        }
    }
    if {$spare eq ""} {
        error "array plan: no spare slot of $rows rows by $columns columns sits beside a coarse segment"
    }
    return [check [dict create rows [expr {$rows + 2}] columns [expr {$columns + 2}] \
                       fine $fine coarse $coarse slots $slots spare $spare]]
}

# Lay out the plan of a configuration
# Takes the fine and coarse counts from fine and bits, and the grid from
# plan_columns and plan_rows where the configuration gives them.
proc ::avert::plan::configured {params} {
    set fine [dict get $params fine]
    set shape {}
    foreach key {plan_columns plan_rows} {
        lappend shape [expr {[dict exists $params $key] ? [dict get $params $key] : ""}]
    }
    return [grid $fine [expr {[dict get $params bits] - $fine}] {*}$shape]
}

# Name every slot's instance
# Returns a list of {name cell row column role}.
proc ::avert::plan::instances {plan} {
    set used [dict create]
    set found {}
    foreach slot [dict get $plan slots] {
        lassign $slot row column role
        if {$role in {dummy spare}} {
            lappend found [list XD${row}_$column trim8_dummy $row $column $role]
            continue
        }
        dict incr used $role
        set name [string toupper X$role]
        if {[string match f* $role]} {
            append name _[dict get $used $role]
        }
        lappend found [list $name trim8_unit $row $column $role]
    }
    return $found
}

# Name the nets of one unit role: its gate line, the complement and its drain
proc ::avert::plan::nets {role} {
    if {[regexp {^f(\d+)$} $role -> weight]} {
        return [list F$weight F${weight}B FINE]
    }
    if {[regexp {^c(\d+)$} $role -> segment]} {
        return [list C$segment CB$segment OUT]
    }
    error "unknown array role '$role'"
}

# Check a plan and return it
# Every slot of the grid is given once with a role, the ring holds dummies
# only, every fine bit has its weight in units, every segment has one unit,
# and the named spare slot sits beside a coarse segment.
proc ::avert::plan::check {plan} {
    if {![string is list $plan] || [llength $plan] % 2} {
        error "array plan: the plan is not a dict"
    }
    foreach key {rows columns fine coarse slots spare} {
        if {![dict exists $plan $key]} {
            error "array plan: the plan has no $key"
        }
    }
    foreach key {rows columns fine coarse} {
        set value [dict get $plan $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "array plan: $key must be a whole number of at least 1, got '$value'"
        }
    }
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]

    # Check each slot on its own
    set roles [dict create]
    foreach slot [dict get $plan slots] {
        if {![string is list $slot] || [llength $slot] != 3} {
            error "array plan: slot '$slot' is not a row, a column and a role"
        }
        lassign $slot row column role
        if {![string is integer -strict $row] || ![string is integer -strict $column]
                || $row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            error "array plan: slot $row $column lies outside rows 0 to [expr {$rows - 1}] and columns 0 to [expr {$columns - 1}]"
        }
        set place [list [expr {int($row)}] [expr {int($column)}]]
        if {[dict exists $roles $place]} {
            error "array plan: slot $row $column is given twice"
        }
        if {![regexp {^(f[1-9][0-9]*|c[1-9][0-9]*|spare|dummy)$} $role]} {
            error "array plan: slot $row $column has no known role, got '$role'"
        }
        if {($row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1) && $role ne "dummy"} {
            error "array plan: slot $row $column of the ring holds $role instead of a dummy"
        }
        dict set roles $place $role
    }

    # Check the grid is complete
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $roles [list $row $column]]} {
                error "array plan: slot $row $column is missing"
            }
        }
    }

    # Count the units of each role
    set counts [dict create]
    dict for {place role} $roles {
        dict incr counts $role
    }
    set needed [dict create]
    for {set bit 0} {$bit < [dict get $plan fine]} {incr bit} {
        dict set needed f[expr {1 << $bit}] [expr {1 << $bit}]
    }
    for {set segment 1} {$segment < (1 << [dict get $plan coarse])} {incr segment} {
        dict set needed c$segment 1
    }
    dict for {role count} $needed {
        set given [expr {[dict exists $counts $role] ? [dict get $counts $role] : 0}]
        if {$given != $count} {
            error "array plan: $role takes $count [expr {$count == 1 ? "slot" : "slots"}], the plan gives it $given"
        }
    }
    dict for {role count} $counts {
        if {$role ni {spare dummy} && ![dict exists $needed $role]} {
            error "array plan: role $role is not part of [dict get $plan fine] fine and [dict get $plan coarse] coarse bits"
        }
    }

    # Check the named spare slot
    set spare [dict get $plan spare]
    if {![dict exists $roles $spare] || [dict get $roles $spare] ne "spare"} {
        error "array plan: the named spare slot '$spare' is not a spare"
    }
    if {[beside $roles $spare c*] eq ""} {
        error "array plan: the spare slot $spare sits beside no coarse segment"
    }
    return $plan
}

# Return the roles matching a pattern that share a side with a slot
proc ::avert::plan::beside {roles slot pattern} {
    lassign $slot row column
    set found {}
    foreach {row_step column_step} {-1 0 1 0 0 -1 0 1} {
        set next [list [expr {$row + $row_step}] [expr {$column + $column_step}]]
        if {[dict exists $roles $next] && [string match $pattern [dict get $roles $next]]} {
            lappend found [dict get $roles $next]
        }
    }
    return $found
}

# Reflect a slot through the centre
proc ::avert::plan::reflect {slot last} {
    return [list [expr {[lindex $last 0] - [lindex $slot 0]}] [expr {[lindex $last 1] - [lindex $slot 1]}]]
}

# Place a slot on axes of -1 to 1 across the active units
# Each axis is scaled to its half extent, so a corner slot is near 1.41
# whatever the cell's aspect ratio.
proc ::avert::plan::position {slot rows columns} {
    lassign $slot row column
    set x [expr {($column - ($columns - 1) / 2.0) / ($columns / 2.0)}]
    set y [expr {($row - ($rows - 1) / 2.0) / ($rows / 2.0)}]
    return [list $x $y]
}

# Relative change of a unit's current under a 1 % gradient
# The linear gradients change the current by 1 % from one edge of the
# active units to the other, the quadratic one by 1 % from the centre to a
# corner.
proc ::avert::plan::gradient {direction x y} {
    switch -- $direction {
        x {return [expr {0.005 * $x}]}
        y {return [expr {0.005 * $y}]}
        quadratic {return [expr {0.005 * ($x * $x + $y * $y)}]}
        default {error "gradient direction '$direction' is not x, y or quadratic"}
    }
}

# Return the active slots of each unit's role
proc ::avert::plan::members {plan} {
    set members [dict create]
    foreach slot [dict get $plan slots] {
        lassign $slot row column role
        if {$role ni {dummy spare}} {
            dict lappend members $role [list $row $column]
        }
    }
    return $members
}

# Largest running moments of the coarse segments
# Returns a dict of first and second, each {moment segments}: the largest
# value as segments 1, 2, ... switch on and the count where it occurs. The
# first moment is the distance of the summed positions from the centre, in
# half-widths. The second is the sum of x^2 + y^2 less its mean over every
# segment, in squared half-widths.
proc ::avert::plan::moments {plan} {
    set members [members $plan]
    set rows [expr {[dict get $plan rows] - 2}]
    set columns [expr {[dict get $plan columns] - 2}]

    # Place every segment
    set places {}
    set mean 0.0
    for {set segment 1} {[dict exists $members c$segment]} {incr segment} {
        lassign [lindex [dict get $members c$segment] 0] row column
        lassign [position [list [expr {$row - 1}] [expr {$column - 1}]] $rows $columns] x y
        lappend places [list $x $y]
        set mean [expr {$mean + $x * $x + $y * $y}]
    }
    if {[llength $places] == 0} {
        error "array plan: the plan has no coarse segment"
    }
    set mean [expr {$mean / [llength $places]}]

    # Track the largest running sums
    set sum_x 0.0
    set sum_y 0.0
    set sum_square 0.0
    set first {0.0 0}
    set second {0.0 0}
    set segment 0
    foreach place $places {
        lassign $place x y
        incr segment
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_square [expr {$sum_square + $x * $x + $y * $y - $mean}]
        set moment [expr {hypot($sum_x, $sum_y)}]
        if {$moment > [lindex $first 0] + 1e-12} {
            set first [list $moment $segment]
        }
        set moment [expr {abs($sum_square)}]
        if {$moment > [lindex $second 0] + 1e-12} {
            set second [list $moment $segment]
        }
    }
    return [dict create first $first second $second]
}

# INL of a gradient across the active units
# direction is x, y or quadratic, as ::avert::plan::gradient takes it.
# Returns the largest |INL| in LSB against the end-point line.
proc ::avert::plan::gradient_inl {plan direction} {
    package require avert::linearity
    set outputs [gradient_transfer $plan $direction]
    return [dict get [::avert::linearity::measures $outputs] inl_lsb]
}

# Transfer of the array under a gradient
# Returns the falling output of codes 0 to 255 in unit currents, as
# ::avert::linearity::transfer gives it.
proc ::avert::plan::gradient_transfer {plan direction} {
    package require avert::linearity
    if {[dict get $plan fine] != 3 || [dict get $plan coarse] != 5} {
        error "array plan: the gradient INL is worked out for 3 fine and 5 coarse bits only, got [dict get $plan fine] and [dict get $plan coarse]"
    }
    set rows [expr {[dict get $plan rows] - 2}]
    set columns [expr {[dict get $plan columns] - 2}]

    # Sum the unit currents of each role
    set currents [dict create]
    foreach slot [dict get $plan slots] {
        lassign $slot row column role
        if {$role in {dummy spare}} {
            continue
        }
        lassign [position [list [expr {$row - 1}] [expr {$column - 1}]] $rows $columns] x y
        set current [expr {1 + [gradient $direction $x $y]}]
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
    return [::avert::linearity::transfer 0.0 $fine $coarse]
}

# Search the switching order of the coarse segments
# roles holds the fine bits' slots, free the slots left for segments and
# spares, all in active rows and columns. A greedy walk that keeps the
# running first and second moments small gives the start, and a descent over
# swaps of two slots then lowers the worst of the three gradient INL figures
# and the running first moment, with their sum as the tie-break. limit caps
# the swap trials. Returns the free slots, the switching order first and the
# spares after it.
proc ::avert::plan::search {roles free segments rows columns limit} {
    lassign [tables $roles $free $rows $columns] deviations fine
    set start [walk $deviations $segments]
    return [lmap index [descend $start $deviations $fine $segments $limit] {lindex $free $index}]
}

# Tabulate the gradients that the search weighs
# Returns {deviations fine}: the error of a coarse unit in every free slot
# in fine steps, under each gradient, and the fine bits' currents f1, f2
# and f4 under each gradient.
proc ::avert::plan::tables {roles free rows columns} {
    set directions {x y quadratic}
    set deviations [dict create]
    foreach slot $free {
        lassign [position $slot $rows $columns] x y
        foreach direction $directions {
            dict lappend deviations $direction [expr {8 * [gradient $direction $x $y]}]
        }
    }

    # Sum the fine bits' currents
    set fine [dict create]
    foreach direction $directions {
        set currents [dict create f1 0.0 f2 0.0 f4 0.0]
        dict for {slot role} $roles {
            lassign [position $slot $rows $columns] x y
            dict set currents $role [expr {[dict get $currents $role] + 1 + [gradient $direction $x $y]}]
        }
        dict set fine $direction [dict values $currents]
    }

    # Track the running first moment as well
    # The end-point line hides a drift of the summed positions from the
    # INL figures, so the drift is held down on its own, in the same fine
    # steps as a linear gradient.
    dict set deviations moment_x [dict get $deviations x]
    dict set deviations moment_y [dict get $deviations y]
    return [list $deviations $fine]
}

# Build an order slot by slot
# Each step takes the free slot that keeps the largest of the running x, y
# and second moment sums least, the first one on a tie.
proc ::avert::plan::walk {deviations segments} {
    set across [dict get $deviations x]
    set down [dict get $deviations y]
    set square [dict get $deviations quadratic]
    set count [llength $across]
    set mean [expr {[::tcl::mathop::+ {*}$square] / $count}]
    set left {}
    for {set index 0} {$index < $count} {incr index} {
        lappend left $index
    }

    set order {}
    set sum_x 0.0
    set sum_y 0.0
    set sum_square 0.0
    while {[llength $order] < $segments} {
        set best ""
        set least Inf
        foreach index $left {
            set moment [expr {max(abs($sum_x + [lindex $across $index]), abs($sum_y + [lindex $down $index]),
                                  abs($sum_square + [lindex $square $index] - $mean))}]
            if {$moment < $least - 1e-15} {
                set least $moment
                set best $index
            }
        }
        lappend order $best
        set left [lsearch -all -inline -exact -not $left $best]
        set sum_x [expr {$sum_x + [lindex $across $best]}]
        set sum_y [expr {$sum_y + [lindex $down $best]}]
        set sum_square [expr {$sum_square + [lindex $square $best] - $mean}]
    }
    return [concat $order $left]
}

# Lower the cost of an order by swapping pairs of slots
# Every pass tries each swap that moves a segment, takes the cheapest one
# and stops when none is cheaper or the trials reach limit.
proc ::avert::plan::descend {order deviations fine segments limit} {
    set count [llength $order]
    set profiles [profiles $order $deviations $fine $segments]
    set cost [cost $profiles]
    set trials 0
    while {$trials < $limit} {
        set best ""
        set least $cost
        for {set first 0} {$first < $segments && $trials < $limit} {incr first} {
            for {set second [expr {$first + 1}]} {$second < $count && $trials < $limit} {incr second} {
                incr trials
                if {$second < $segments} {
                    set trial [swap_cost $profiles $order $deviations $first $second [lindex $least 0]]
                } else {
                    set trial [cost [profiles [swap $order $first $second] $deviations $fine $segments]]
                }
                if {[cheaper $trial $least]} {
                    set least $trial
                    set best [list $first $second]
                }
            }
        }
        if {$best eq ""} {
            break
        }
        set order [swap $order {*}$best]
        set profiles [profiles $order $deviations $fine $segments]
        set cost $least
    }
    return $order
}

# Swap two entries of a list
proc ::avert::plan::swap {order first second} {
    set swapped $order
    lset swapped $first [lindex $order $second]
    lset swapped $second [lindex $order $first]
    return $swapped
}

# Tell whether the first cost is below the second
# A cost is {worst total} over the figures of an order's profiles: the
# worst decides, and the total breaks a tie.
proc ::avert::plan::cheaper {first second} {
    lassign $first worst total
    lassign $second other_worst other_total
    if {$worst < $other_worst - 1e-12} {
        return 1
    }
    return [expr {$worst <= $other_worst + 1e-12 && $total < $other_total - 1e-12}]
}

# Cost of an order from its profiles
proc ::avert::plan::cost {profiles} {
    set worst 0.0
    set total 0.0
    dict for {direction profile} $profiles {
        set inl [dict get $profile inl]
        if {$inl > $worst} {
            set worst $inl
        }
        set total [expr {$total + $inl}]
    }
    return [list $worst $total]
}

# INL profile of an order under each gradient
# With code = 8 n + f, the INL is level(n) + offset(f), where level sums the
# segments' errors and offset is the fine bits' own. Only the largest and
# least offsets can give the worst INL of a level, so each level keeps
# those two with the worst INL of the levels before it and from it on. A
# running first moment has no fine bits and no end-point line, so its
# level is the plain sum of the errors.
proc ::avert::plan::profiles {order deviations fine segments} {
    set full [expr {8 * $segments + 7}]
    set profiles [dict create]
    dict for {direction errors} $deviations {
        set steps [lmap index [lrange $order 0 $segments-1] {lindex $errors $index}]
        set top 0.0
        set bottom 0.0
        if {![dict exists $fine $direction]} {
            set unit 0
            set scale 1.0
        } else {
            set unit 8
            lassign [dict get $fine $direction] f1 f2 f4
            set scale [expr {$full / ($f1 + $f2 + $f4 + 8 * $segments + [::tcl::mathop::+ {*}$steps])}]

            # Find the fine bits' extreme offsets
            foreach code {1 2 3 4 5 6 7} current [list $f1 $f2 [expr {$f1 + $f2}] $f4 [expr {$f1 + $f4}] \
                                                      [expr {$f2 + $f4}] [expr {$f1 + $f2 + $f4}]] {
                set offset [expr {$current * $scale - $code}]
                if {$offset > $top} {
                    set top $offset
                }
                if {$offset < $bottom} {
                    set bottom $offset
                }
            }
        }

        # Sum the levels and their worst INL
        set level 0.0
        set levels {}
        set worsts {}
        foreach error $steps {
            set level [expr {$level + ($unit + $error) * $scale - $unit}]
            lappend levels $level
            lappend worsts [expr {$level + $top > -$level - $bottom ? $level + $top : -$level - $bottom}]
        }
        set before {}
        set worst [expr {$top > -$bottom ? $top : -$bottom}]
        foreach value $worsts {
            lappend before $worst
            if {$value > $worst} {
                set worst $value
            }
        }
        set inl $worst
        set after {0.0}
        set worst 0.0
        foreach value [lreverse $worsts] {
            if {$value > $worst} {
                set worst $value
            }
            lappend after $worst
        }
        dict set profiles $direction [dict create scale $scale top $top bottom $bottom levels $levels \
                                          before $before after [lreverse $after] inl $inl]
    }
    return $profiles
}

# Cost of swapping two segments of an order
# A swap keeps the set of segments, so the scale holds and only the levels
# between the two places move. The sum stops at the first figure past
# limit, as the swap can't be the cheapest then.
proc ::avert::plan::swap_cost {profiles order deviations first second limit} {
    set worst 0.0
    set total 0.0
    set limit [expr {$limit + 1e-12}]
    dict for {direction profile} $profiles {
        if {[lindex [dict get $profile before] $first] > $limit || [lindex [dict get $profile after] $second] > $limit} {
            return [list Inf Inf]
        }
    }
    dict for {direction profile} $profiles {
        set errors [dict get $deviations $direction]
        set shift [expr {([lindex $errors [lindex $order $second]] - [lindex $errors [lindex $order $first]])
                         * [dict get $profile scale]}]
        set high [expr {$shift + [dict get $profile top]}]
        set low [expr {-$shift - [dict get $profile bottom]}]
        set inl [lindex [dict get $profile before] $first]
        if {[lindex [dict get $profile after] $second] > $inl} {
            set inl [lindex [dict get $profile after] $second]
        }
        # Compare without max() and abs(), which cost a command call each
        foreach level [lrange [dict get $profile levels] $first $second-1] {
            if {$level + $high > $inl} {
                set inl [expr {$level + $high}]
            }
            if {$low - $level > $inl} {
                set inl [expr {$low - $level}]
            }
        }
        if {$inl > $limit} {
            return [list Inf Inf]
        }
        if {$inl > $worst} {
            set worst $inl
        }
        set total [expr {$total + $inl}]
    }
    return [list $worst $total]
}
