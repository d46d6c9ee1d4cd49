# Array plan tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::plan
package require avert::config
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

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

# Return the plan with one slot's entry replaced
proc replace_slot {plan row column entry} {
    set slots [dict get $plan slots]
    set index [lsearch -exact [lmap slot $slots {lrange $slot 0 1}] [list $row $column]]
    dict set plan slots [lreplace $slots $index $index {*}$entry]
    return $plan
}

# Return the text of the committed configuration
proc trim8_text {} {
    global root
    set channel [open [file join $root cfg trim8.tcl] r]
    set text [read $channel]
    close $channel
    return $text
}

# Run avert and return its exit code and output
proc run {args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root avert] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status 1
        }
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test plan-1.1 {trim8 takes four columns of ten rows inside a ring} -body {
    progress "grid size and counts"
    set roles [dict create unit 0 spare 0 dummy 0]
    foreach slot [dict get $plan slots] {
        set role [lindex $slot 2]
        dict incr roles [expr {$role in {spare dummy} ? $role : "unit"}]
    }
    list [dict get $plan rows] [dict get $plan columns] {*}[dict values $roles]
} -result {12 6 38 2 32}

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

test plan-2.3 {the named spare slot is a spare and shares a side with a segment} -body {
    progress "spare slot"
    lassign [dict get $plan spare] row column
    set roles [dict create]
    foreach slot [dict get $plan slots] {
        dict set roles [lrange $slot 0 1] [lindex $slot 2]
    }
    set segments {}
    foreach {row_step column_step} {-1 0 1 0 0 -1 0 1} {
        set role [dict get $roles [list [expr {$row + $row_step}] [expr {$column + $column_step}]]]
        if {[string match c* $role]} {
            lappend segments $role
        }
    }
    list $row $column [dict get $roles [list $row $column]] [expr {[llength $segments] > 0}]
} -result {2 1 spare 1}

test plan-2.4 {the search gives the same order twice and the plan holds it} -body {
    set rows 10
    set columns 4
    set roles [dict create]
    set free {}
    foreach slot [dict get $plan slots] {
        lassign $slot row column role
        set inner [list [expr {$row - 1}] [expr {$column - 1}]]
        if {[string match f* $role]} {
            dict set roles $inner $role
        } elseif {$role eq "spare" || [string match c* $role]} {
            lappend free $inner
        }
    }
    set start [clock milliseconds]
    set first [::avert::plan::search $roles $free 31 $rows $columns $::avert::plan::limit]
    progress "search of the 4 by 10 plan took [expr {[clock milliseconds] - $start}] ms"
    set second [::avert::plan::search $roles $free 31 $rows $columns $::avert::plan::limit]
    set held {}
    for {set segment 1} {$segment <= 31} {incr segment} {
        lassign [lindex [dict get $members c$segment] 0] row column
        lappend held [list [expr {$row - 1}] [expr {$column - 1}]]
    }
    list [expr {$first eq $second}] [expr {[lrange $first 0 30] eq $held}]
} -result {1 1}

test plan-3.1 {the largest running first moment is the first segment} -body {
    progress "running moments against hand values"
    # c1 sits at active row 2, column 0: x = -1.5/2 = -0.75, y = -2.5/5 =
    # -0.5, hypot 0.901388. No later sum of positions strays as far.
    lassign [dict get [::avert::plan::moments $plan] first] moment segment
    list [format %.5f $moment] $segment
} -result {0.90139 1}

test plan-3.2 {the running first moment keeps the larger of unequal values in both orders} -body {
    # Active 2 by 4: x = -0.75 -0.25 0.25 0.75, y = -0.5 0.5
    set rising {rows 4 columns 6 slots {{1 2 c1} {1 1 c2}}}
    set falling {rows 4 columns 6 slots {{1 1 c1} {2 4 c2}}}
    set result {}
    foreach case [list $rising $falling] {
        lappend result {*}[lmap value [dict get [::avert::plan::moments $case] first] {format %.5f $value}]
    }
    set result
} -result {1.41421 2.00000 0.90139 1.00000}

test plan-3.3 {the running second moment keeps the larger of unequal values in both orders} -body {
    # x^2 + y^2 is 0.8125 at x = 0.75 and 0.3125 at x = 0.25, so the mean of
    # two far and one near segment is 0.645833. Far, far, near sums to
    # 0.166667 then 0.333333; near, far, far to -0.333333 then -0.166667.
    set rising {rows 4 columns 6 slots {{1 1 c1} {2 4 c2} {1 2 c3}}}
    set falling {rows 4 columns 6 slots {{1 2 c1} {1 1 c2} {2 4 c3}}}
    set result {}
    foreach case [list $rising $falling] {
        lassign [dict get [::avert::plan::moments $case] second] moment segment
        lappend result [format %.5f $moment] $segment
    }
    set result
} -result {0.33333 2 0.33333 1}

test plan-3.4 {a plan without segments has no moments} -body {
    ::avert::plan::moments {rows 4 columns 6 slots {{1 1 f1}}}
} -returnCodes error -result {array plan: the plan has no coarse segment}

test plan-4.1 {a fine count other than 3 fails} -body {
    ::avert::plan::grid 2 5
} -returnCodes error -result {array plan: the fine bits are placed for 3 fine bits only, got 2}

test plan-4.2 {a garbled coarse count fails} -body {
    ::avert::plan::grid 3 five
} -returnCodes error -result {array plan: coarse must be a whole number of at least 1, got 'five'}

test plan-4.3 {a coarse count of zero fails} -body {
    ::avert::plan::grid 3 0
} -returnCodes error -result {array plan: coarse must be a whole number of at least 1, got '0'}

test plan-4.4 {a grid with more units than slots fails} -body {
    ::avert::plan::grid 3 5 4 9
} -returnCodes error -result {array plan: 9 rows by 4 columns hold 36 units, the configuration needs 38}

test plan-4.5 {a grid that holds the units with no spare fails} -body {
    ::avert::plan::grid 3 5 2 19
} -returnCodes error -result {array plan: 19 rows by 2 columns hold the 38 units with no spare slot}

test plan-4.6 {a grid with an odd count of rows fails} -body {
    ::avert::plan::grid 3 5 4 11
} -returnCodes error -result {array plan: the fine bits are centred on an even count of at least 4 rows and 2 columns, got 11 rows by 4 columns}

test plan-4.7 {columns without rows fail} -body {
    ::avert::plan::grid 3 5 4
} -returnCodes error -result {array plan: columns and rows come together, got columns '4' and rows ''}

test plan-4.8 {garbled rows fail} -body {
    ::avert::plan::grid 3 5 4 ten
} -returnCodes error -result {array plan: rows must be a whole number of at least 1, got 'ten'}

test plan-4.9 {a configured grid of 6 columns by 8 rows places every unit} -body {
    progress "configured 6 by 8 grid"
    set wide [::avert::plan::grid 3 5 6 8]
    set figures [lmap direction {x y quadratic} {::avert::plan::gradient_inl $wide $direction}]
    progress [format "6 by 8 gradient INL x %.4f, y %.4f, quadratic %.4f LSB" {*}$figures]
    list [dict get $wide rows] [dict get $wide columns] [llength [dict keys [::avert::plan::members $wide]]]
} -result {10 8 34}

test plan-5.1 {a slot given twice fails} -body {
    progress "plan check"
    set twice $plan
    dict lappend twice slots {3 2 dummy}
    ::avert::plan::check $twice
} -returnCodes error -result {array plan: slot 3 2 is given twice}

test plan-5.2 {a slot outside the grid fails} -body {
    ::avert::plan::check [replace_slot $plan 11 5 {{12 5 dummy}}]
} -returnCodes error -result {array plan: slot 12 5 lies outside rows 0 to 11 and columns 0 to 5}

test plan-5.3 {a slot without a role fails} -body {
    ::avert::plan::check [replace_slot $plan 11 5 {{11 5}}]
} -returnCodes error -result {array plan: slot '11 5' is not a row, a column and a role}

test plan-5.4 {a segment left out of the plan fails} -body {
    lassign [lindex [dict get $members c17] 0] row column
    ::avert::plan::check [replace_slot $plan $row $column [list [list $row $column dummy]]]
} -returnCodes error -result {array plan: c17 takes 1 slot, the plan gives it 0}

test plan-5.5 {a unit on the ring fails} -body {
    ::avert::plan::check [replace_slot $plan 0 3 {{0 3 c17}}]
} -returnCodes error -result {array plan: slot 0 3 of the ring holds c17 instead of a dummy}

test plan-5.6 {a named spare that is no spare fails} -body {
    ::avert::plan::check [dict replace $plan spare {5 1}]
} -returnCodes error -result {array plan: the named spare slot '5 1' is not a spare}

test plan-5.7 {a missing slot fails} -body {
    ::avert::plan::check [replace_slot $plan 11 5 {}]
} -returnCodes error -result {array plan: slot 11 5 is missing}

test plan-6.1 {a linear gradient across the columns gives the hand INL at code 8} -body {
    progress "gradient INL against a hand calculation"
    # Code 8 turns on c1 alone, at x = -0.75. The spares sit at x -0.75 and
    # 0.75, so the 38 units sum to x 0, and with f1 at x 0.25 the segments sum
    # to -0.25. The weighted sum is 0.25 - 8 x 0.25 = -1.75, so the full scale
    # is 255 - 0.005 x 1.75 = 254.99125. c1 carries 8 (1 - 0.005 x 0.75) =
    # 7.97, so INL = 7.97 x 255 / 254.99125 - 8 = -0.029727 LSB. The rows
    # would give -0.020078 (y -0.5) and a flipped sign +0.029727.
    set outputs [::avert::plan::gradient_transfer $plan x]
    set lsb [expr {([lindex $outputs 0] - [lindex $outputs 255]) / 255}]
    format %.6f [expr {([lindex $outputs 0] - [lindex $outputs 8]) / $lsb - 8}]
} -result -0.029727

test plan-6.2 {each gradient gives at most 0.06 LSB of INL} -body {
    set figures [lmap direction {x y quadratic} {::avert::plan::gradient_inl $plan $direction}]
    progress [format "gradient INL x %.4f, y %.4f, quadratic %.4f LSB" {*}$figures]
    lmap figure $figures {expr {$figure > 0 && $figure <= 0.06}}
} -result {1 1 1}

test plan-6.3 {an unknown gradient direction fails} -body {
    ::avert::plan::gradient_inl $plan z
} -returnCodes error -result {gradient direction 'z' is not x, y or quadratic}

test plan-6.4 {the gradient INL of another coarse count fails} -body {
    ::avert::plan::gradient_inl [::avert::plan::grid 3 4] x
} -returnCodes error -result {array plan: the gradient INL is worked out for 3 fine and 5 coarse bits only, got 3 and 4}

test plan-7.1 {the cheaper of two costs wins in both orders} -body {
    progress "search"
    list [::avert::plan::cheaper {0.03 0.09} {0.04 0.05}] [::avert::plan::cheaper {0.04 0.05} {0.03 0.09}] \
        [::avert::plan::cheaper {0.03 0.08} {0.03 0.09}] [::avert::plan::cheaper {0.03 0.09} {0.03 0.08}] \
        [::avert::plan::cheaper {0.03 0.08} {0.03 0.08}]
} -result {1 0 1 0 0}

# Four segments with only a column gradient and ideal fine bits
set fine {x {1.0 2.0 4.0} y {1.0 2.0 4.0} quadratic {1.0 2.0 4.0}}
set deviations {x {0.08 -0.08 0.04 -0.04} y {0.0 0.0 0.0 0.0} quadratic {0.0 0.0 0.0 0.0}}

test plan-7.2 {the descent reaches the same order from a cheaper and a dearer start} -body {
    # The errors sum to 0, so the levels are the running sums: 0 1 2 3 gives
    # 0.08 0 0.04 0 and 0 2 1 3 gives 0.08 0.12 0.04 0. The order 2 1 0 3
    # keeps every sum at 0.04, which no first segment can beat.
    set result {}
    foreach start {{0 1 2 3} {0 2 1 3}} {
        lappend result [format %.2f [lindex [::avert::plan::cost [::avert::plan::profiles $start $deviations $fine 4]] 0]] \
            [::avert::plan::descend $start $deviations $fine 4 100]
    }
    set result
} -result {0.08 {2 1 0 3} 0.12 {2 1 0 3}}

test plan-7.3 {a descent of no trials keeps its start} -body {
    ::avert::plan::descend {0 2 1 3} $deviations $fine 4 0
} -result {0 2 1 3}

test plan-7.4 {the cost of a swap matches the cost of the swapped order} -body {
    # Rebuild the search's tables for the trim8 order, then try every swap
    # of two segments.
    set roles [dict create]
    set free {}
    set order {}
    set spares {}
    foreach slot [dict get $plan slots] {
        lassign $slot row column role
        set inner [list [expr {$row - 1}] [expr {$column - 1}]]
        if {[string match f* $role]} {
            dict set roles $inner $role
        } elseif {$role eq "spare" || [string match c* $role]} {
            lappend free $inner
        }
    }
    for {set segment 1} {$segment <= 31} {incr segment} {
        lassign [lindex [dict get $members c$segment] 0] row column
        lappend order [lsearch -exact $free [list [expr {$row - 1}] [expr {$column - 1}]]]
    }
    for {set index 0} {$index < [llength $free]} {incr index} {
        if {$index ni $order} {
            lappend order $index
        }
    }
    lassign [::avert::plan::tables $roles $free 10 4] deviations fine
    set profiles [::avert::plan::profiles $order $deviations $fine 31]
    set figures [lmap direction {x y quadratic} {format %.9f [dict get $profiles $direction inl]}]
    set worst 0.0
    for {set first 0} {$first < 31} {incr first} {
        for {set second [expr {$first + 1}]} {$second < 31} {incr second} {
            set swapped [::avert::plan::swap $order $first $second]
            set full [::avert::plan::cost [::avert::plan::profiles $swapped $deviations $fine 31]]
            set quick [::avert::plan::swap_cost $profiles $order $deviations $first $second Inf]
            foreach a $full b $quick {
                set worst [expr {max($worst, abs($a - $b))}]
            }
        }
    }
    set reference [lmap direction {x y quadratic} {format %.9f [::avert::plan::gradient_inl $plan $direction]}]
    list [expr {$figures eq $reference}] [expr {$worst < 1e-12}]
} -result {1 1}

test plan-8.1 {a garbled plan_rows fails} -body {
    progress "configuration keys"
    ::avert::config::parse "[trim8_text]\nplan_columns 4\nplan_rows ten\n" case
} -returnCodes error -match glob -result {case:*: plan_rows 'ten' is not a number}

test plan-8.2 {plan_rows without plan_columns fails} -body {
    ::avert::config::parse "[trim8_text]\nplan_rows 10\n" case
} -returnCodes error -result {case: the array plan keys come together, plan_rows without plan_columns}

test plan-8.3 {a plan_rows of half a row fails} -body {
    ::avert::config::parse "[trim8_text]\nplan_columns 4\nplan_rows 9.5\n" case
} -returnCodes error -match glob -result {case:*: plan_rows '9.5' is not a whole number}

test plan-8.4 {a plan_rows just past 64 fails} -body {
    ::avert::config::parse "[trim8_text]\nplan_columns 4\nplan_rows 65\n" case
} -returnCodes error -match glob -result {case:*: plan_rows 65 lies outside 1 to 64}

test plan-8.5 {emit with a plan of more units than slots fails and writes nothing} -body {
    progress "emit of a short plan"
    set folder [file join [temporaryDirectory] avert-plan-short-[pid]]
    file delete -force $folder
    file mkdir $folder
    set config [file join $folder short.tcl]
    set channel [open $config w]
    puts -nonewline $channel "[trim8_text]\nplan_columns 4\nplan_rows 8\n"
    close $channel
    lassign [run emit -config $config -xschem $folder/x -magic $folder/m] status output
    list $status [string match "*array plan: 8 rows by 4 columns hold 32 units, the configuration needs 38*" $output] \
        [lsort [glob -nocomplain -tails -directory $folder *]]
} -cleanup {
    file delete -force $folder
} -result {1 1 short.tcl}

test plan-8.6 {emit with a plan of 4 columns by 10 rows writes the same array as without} -body {
    set folder [file join [temporaryDirectory] avert-plan-given-[pid]]
    file delete -force $folder
    file mkdir $folder
    set config [file join $folder given.tcl]
    set channel [open $config w]
    puts -nonewline $channel "[trim8_text]\nplan_columns 4\nplan_rows 10\n"
    close $channel
    set status [lindex [run emit -config $config -xschem $folder/given -magic $folder/m] 0]
    lappend status [lindex [run emit -config [file join $root cfg trim8.tcl] -xschem $folder/default -magic $folder/m] 0]
    set texts {}
    foreach view {given default} {
        set channel [open [file join $folder $view trim8_array.sch] r]
        gets $channel
        lappend texts [read $channel]
        close $channel
    }
    list $status [expr {[lindex $texts 0] eq [lindex $texts 1]}]
} -cleanup {
    file delete -force $folder
} -result {{0 0} 1}

test plan-8.1 {a unit role names its gate line, the complement and its drain} -body {
    list [::avert::plan::nets c16] [::avert::plan::nets f4]
} -result {{C16 CB16 OUT} {F4 F4B FINE}}

test plan-8.2 {a dummy or a spare has no nets} -body {
    ::avert::plan::nets spare
} -returnCodes error -result {unknown array role 'spare'}

cleanupTests
