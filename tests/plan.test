# Array plan tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::plan

# Report one step
proc progress {message} {
    puts "plan: $message"
    flush stdout
}

set plan [::avert::plan::grid 3 5]
set members [::avert::plan::members $plan]

# Sum the positions of some active slots
proc moment {slots} {
    global plan
    set rows [expr {[dict get $plan rows] - 2}]
    set columns [expr {[dict get $plan columns] - 2}]
    set x 0.0
    set y 0.0
    foreach slot $slots {
        lassign $slot row column
        lassign [::avert::plan::position [list [expr {$row - 1}] [expr {$column - 1}]] $rows $columns] dx dy
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
    }
    return [list $x $y]
}

test plan-1.1 {trim8 takes four columns of ten rows inside a ring} -body {
    progress "grid size and counts"
    set roles {}
    foreach slot [dict get $plan slots] {
        dict incr roles [expr {[lindex $slot 2] eq "dummy" ? "dummy" : "active"}]
    }
    list [dict get $plan rows] [dict get $plan columns] [dict get $roles active] [dict get $roles dummy]
} -result {12 6 38 34}

test plan-1.2 {every ring slot is a dummy} -body {
    set active {}
    foreach slot [dict get $plan slots] {
        lassign $slot row column role
        if {($row == 0 || $row == 11 || $column == 0 || $column == 5) && $role ne "dummy"} {
            lappend active $slot
        }
    }
    set active
} -result {}

test plan-1.3 {every segment and fine bit has its count of units} -body {
    set counts {}
    foreach role [lsort -dictionary [dict keys $members]] {
        lappend counts [llength [dict get $members $role]]
    }
    list [llength $counts] [lsort -unique [lrange $counts 0 30]] [lrange $counts 31 end]
} -result {34 1 {1 2 4}}

test plan-2.1 {the 4-unit and 2-unit bits are centred exactly} -body {
    progress "fine bit centroids"
    set result {}
    foreach role {f4 f2} {
        lassign [moment [dict get $members $role]] x y
        lappend result [expr {abs($x) < 1e-12 && abs($y) < 1e-12}]
    }
    set result
} -result {1 1}

test plan-2.2 {the 1-unit bit sits next to the 4-unit bit} -body {
    lassign [lindex [dict get $members f1] 0] row column
    set next 0
    foreach slot [dict get $members f4] {
        lassign $slot other_row other_column
        if {abs($row - $other_row) + abs($column - $other_column) <= 1} {
            set next 1
        }
    }
    set next
} -result 1

test plan-2.3 {consecutive segments are mirror images about the centre} -body {
    progress "coarse pairs"
    set bad {}
    for {set segment 1} {$segment < 31} {incr segment 2} {
        lassign [moment [concat [dict get $members c$segment] [dict get $members c[expr {$segment + 1}]]]] x y
        if {abs($x) > 1e-12 || abs($y) > 1e-12} {
            lappend bad $segment
        }
    }
    set bad
} -result {}

test plan-2.4 {the pairs run from the centre out} -body {
    set rows 10
    set columns 4
    set last 0.0
    set order 1
    for {set segment 1} {$segment <= 31} {incr segment 2} {
        lassign [lindex [dict get $members c$segment] 0] row column
        set distance [::avert::plan::distance [list [expr {$row - 1}] [expr {$column - 1}]] $rows $columns]
        if {$distance < $last - 1e-12} {
            set order 0
        }
        set last $distance
    }
    set order
} -result 1

test plan-3.1 {the largest running moment is the odd segment farthest out} -body {
    progress "centroid error against a hand value"
    # c29 sits at the active corner: x = -1.5/2, y = -4.5/5, hypot 1.17154
    lassign [::avert::plan::centroid_error $plan] moment segment
    list [format %.5f $moment] $segment
} -result {1.17154 29}

test plan-3.2 {the running moment keeps the larger of unequal values in both orders} -body {
    # Active 2 by 4: x = -0.75 -0.25 0.25 0.75, y = -0.5 0.5
    set rising {rows 4 columns 6 slots {{1 2 c1} {1 1 c2}}}
    set falling {rows 4 columns 6 slots {{1 1 c1} {2 4 c2}}}
    set result {}
    foreach case [list $rising $falling] {
        lassign [::avert::plan::centroid_error $case] moment segment
        lappend result [format %.5f $moment] $segment
    }
    set result
} -result {1.41421 2 0.90139 1}

test plan-4.1 {a fine count other than 3 fails} -body {
    ::avert::plan::grid 2 5
} -returnCodes error -result {array plan: the fine bits are placed for 3 fine bits only, got 2}

test plan-4.2 {a garbled coarse count fails} -body {
    ::avert::plan::grid 3 five
} -returnCodes error -result {array plan: coarse must be a whole number of at least 1, got 'five'}

test plan-4.3 {a coarse count of zero fails} -body {
    ::avert::plan::grid 3 0
} -returnCodes error -result {array plan: coarse must be a whole number of at least 1, got '0'}

test plan-5.1 {a linear gradient across the columns gives the hand INL} -body {
    progress "gradient INL against a hand calculation"
    # The 4-unit and 2-unit bits and every pair of segments are centred, so
    # only f1 (x 0.25) and the last odd segment stay off centre. Code 255 then
    # carries 0.005 (0.25 + 8 x 0.75) = 0.03125 LSB more, so the end-point LSB
    # is 1 + 0.03125/255. At code 238 segment 29 (x -0.75) is the odd one and
    # f1 is off, so INL = -0.005 x 8 x 0.75 - 238 x 0.03125/255 = -0.059167,
    # less the 0.0000073 that the longer LSB takes back.
    format %.5f [::avert::plan::gradient_inl $plan x]
} -result 0.05916

test plan-5.2 {the other gradients stay under a tenth and a fifth of an LSB} -body {
    set y [::avert::plan::gradient_inl $plan y]
    set quadratic [::avert::plan::gradient_inl $plan quadratic]
    progress [format "gradient INL y %.4f LSB, quadratic %.4f LSB" $y $quadratic]
    list [expr {$y > 0 && $y < 0.1}] [expr {$quadratic > 0 && $quadratic < 0.2}]
} -result {1 1}

test plan-5.3 {an unknown gradient direction fails} -body {
    ::avert::plan::gradient_inl $plan z
} -returnCodes error -result {gradient direction 'z' is not x, y or quadratic}

cleanupTests
