# Behavioural linearity yield
package provide avert::yield 0.1

namespace eval ::avert::yield {
    # Unit sigmas above this are never of interest, so searches stop there
    variable ceiling 0.25

    # First guess of an INL edge
    variable start 0.05
}

# Draw the mismatch of many DACs and find, for each, the unit sigmas it passes at
# Unit currents are 1 + sigma_u x and unit resistors 1 + sigma_r y with x, y
# standard normal. For fixed draws and sigma_r every output is linear in
# sigma_u, so each DNL and INL limit holds on an interval of sigma_u and the
# draw passes on the intersection. Returns a dict with the intervals.
proc ::avert::yield::draws {fine coarse sigma_r count seed dnl inl {report ""}} {
    variable ceiling
    foreach {name value least} [list fine $fine 1 coarse $coarse 1 count $count 1] {
        if {![string is integer -strict $value] || $value < $least} {
            error "$name must be a whole number of at least $least, not '$value'"
        }
    }
    foreach {name value} [list sigma_r $sigma_r dnl $dnl inl $inl] {
        if {![string is double -strict $value] || $value < 0} {
            error "$name must be a number of 0 or more, not '$value'"
        }
    }
    if {$dnl <= 0 || $inl <= 0} {
        error "the DNL and INL limits must be above 0"
    }

    set fine_units [expr {(1 << $fine) - 1}]
    set coarse_units [expr {(1 << $coarse) - 1}]
    set width [expr {$fine_units + $coarse_units + $fine_units + 1}]
    expr {srand($seed)}

    set dnl_low {}
    set dnl_high {}
    set inl_low {}
    set inl_high {}
    for {set draw 0} {$draw < $count} {incr draw} {
        lassign [limits $fine $coarse $sigma_r $dnl $inl [normals $width]] low high low2 high2
        lappend dnl_low $low
        lappend dnl_high $high
        lappend inl_low $low2
        lappend inl_high $high2
        if {$report ne "" && ($draw + 1) % 10000 == 0 && $draw + 1 < $count} {
            {*}$report [expr {$draw + 1}] $count
        }
    }
    return [dict create fine $fine coarse $coarse sigma_r $sigma_r count $count seed $seed \
                dnl $dnl inl $inl dnl_low $dnl_low dnl_high $dnl_high inl_low $inl_low inl_high $inl_high]
}

# Intervals of sigma_u where one DAC passes DNL and INL
# normals holds R1 and the R2 units, the fine units by bit, then the coarse
# units in switching order; returns dnl low, dnl high, inl low, inl high.
proc ::avert::yield::limits {fine coarse sigma_r dnl inl normals} {
    variable ceiling
    set fine_units [expr {(1 << $fine) - 1}]
    set coarse_units [expr {(1 << $coarse) - 1}]
    set top [expr {(1 << ($fine + $coarse)) - 1}]
    set scale [expr {1 << $fine}]
    if {[llength $normals] != 2 * $fine_units + $coarse_units + 1} {
        error "a DAC of $fine fine and $coarse coarse bits needs [expr {2 * $fine_units + $coarse_units + 1}] normal numbers, got [llength $normals]"
    }

    # Resistors R1 and R2, in unit resistors
    set r1 [expr {1.0 + $sigma_r * [lindex $normals 0]}]
    set r2 0.0
    for {set index 1} {$index <= $fine_units} {incr index} {
        set r2 [expr {$r2 + 1.0 + $sigma_r * [lindex $normals $index]}]
    }
    set rt [expr {$r1 + $r2}]

    # Fine bits: 2^b units each, as offset and slope in sigma_u
    set next [expr {$fine_units + 1}]
    set bit_slope {}
    for {set bit 0} {$bit < $fine} {incr bit} {
        set sum 0.0
        for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
            set sum [expr {$sum + [lindex $normals $next]}]
            incr next
        }
        lappend bit_slope $sum
    }
    set fine_slope {}
    for {set code 0} {$code <= $fine_units} {incr code} {
        set sum 0.0
        for {set bit 0} {$bit < $fine} {incr bit} {
            if {$code & (1 << $bit)} {
                set sum [expr {$sum + [lindex $bit_slope $bit]}]
            }
        }
        lappend fine_slope $sum
    }

    # Coarse running sums
    set coarse_slope [list 0.0]
    set sum 0.0
    for {set unit 0} {$unit < $coarse_units} {incr unit} {
        set sum [expr {$sum + [lindex $normals $next]}]
        incr next
        lappend coarse_slope $sum
    }

    # Own LSB from the end points
    set lsb0 [expr {($rt * $coarse_units + $r1 * $fine_units) / double($top)}]
    set lsb1 [expr {($rt * [lindex $coarse_slope end] + $r1 * [lindex $fine_slope end]) / double($top)}]

    # DNL limits on every fine step and every carry
    set low 0.0
    set high $ceiling
    set steps {}
    for {set code 0} {$code < $fine_units} {incr code} {
        lappend steps $r1 [expr {$r1 * ([lindex $fine_slope [expr {$code + 1}]] - [lindex $fine_slope $code])}]
    }
    set carry0 [expr {$rt - $r1 * $fine_units}]
    set fine_top [expr {$r1 * [lindex $fine_slope end]}]
    for {set unit 1} {$unit <= $coarse_units} {incr unit} {
        lappend steps $carry0 [expr {$rt * ([lindex $coarse_slope $unit] - [lindex $coarse_slope [expr {$unit - 1}]]) - $fine_top}]
    }
    set upper0 [expr {(1.0 + $dnl) * $lsb0}]
    set upper1 [expr {(1.0 + $dnl) * $lsb1}]
    set lower0 [expr {(1.0 - $dnl) * $lsb0}]
    set lower1 [expr {(1.0 - $dnl) * $lsb1}]
    foreach {step0 step1} $steps {
        foreach c0 [list [expr {$step0 - $upper0}] [expr {$lower0 - $step0}]] \
                c1 [list [expr {$step1 - $upper1}] [expr {$lower1 - $step1}]] {
            if {$c1 > 0} {
                set root [expr {-$c0 / $c1}]
                if {$root < $high} {set high $root}
            } elseif {$c1 < 0} {
                set root [expr {-$c0 / $c1}]
                if {$root > $low} {set low $root}
            } elseif {$c0 > 0} {
                set high -1.0
            }
        }
    }
    set dnl_interval [list $low $high]

    # INL against the end-point line, coarse and fine parts apart
    set coarse_lines {}
    for {set unit 0} {$unit <= $coarse_units} {incr unit} {
        lappend coarse_lines [expr {$rt * $unit - $scale * $unit * $lsb0}] \
            [expr {$rt * [lindex $coarse_slope $unit] - $scale * $unit * $lsb1}]
    }
    set fine_lines {}
    for {set code 0} {$code <= $fine_units} {incr code} {
        lappend fine_lines [expr {$r1 * $code - $code * $lsb0}] \
            [expr {$r1 * [lindex $fine_slope $code] - $code * $lsb1}]
    }
    set lsb_line [list [expr {$inl * $lsb0}] [expr {$inl * $lsb1}]]
    lassign [interval $coarse_lines $fine_lines $lsb_line] low high low2 high2
    return [concat $dnl_interval [list [expr {max($low, $low2)}] [expr {min($high, $high2)}]]]
}

# Standard normal numbers by the Box-Muller method
proc ::avert::yield::normals {count} {
    set result {}
    while {[llength $result] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {6.283185307179586 * rand()}]
        lappend result [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return $result
}

# Intervals of sigma in [0, ceiling] where max A + max B <= C and
# -(min A + min B) <= C, for lines A, B and C given as {offset slope ...}
# Both sides are convex in sigma, so each holds on one interval, and Newton
# steps from a point outside reach its edge without passing it.
proc ::avert::yield::interval {first second limit} {
    variable ceiling
    variable start
    set at_zero [sides $first $second $limit 0.0]
    set at_start [sides $first $second $limit $start]
    set result {}
    foreach side {0 2} {
        set zero [lrange $at_zero $side [expr {$side + 1}]]
        set middle [lrange $at_start $side [expr {$side + 1}]]

        # Right edge from the start point, or from the ceiling past it
        if {[lindex $middle 0] > 0} {
            set high [edge $first $second $limit $side $start $middle -1]
        } else {
            set top [lrange [sides $first $second $limit $ceiling] $side [expr {$side + 1}]]
            if {[lindex $top 0] <= 0} {
                set high $ceiling
            } else {
                set high [edge $first $second $limit $side $ceiling $top -1]
            }
        }

        # Left edge from zero
        set low 0.0
        if {[lindex $zero 0] > 0} {
            set low [edge $first $second $limit $side 0.0 $zero 1]
        }
        if {$low eq "" || $high eq ""} {
            lappend result 1.0 -1.0
        } else {
            lappend result $low $high
        }
    }
    return $result
}

# Value and slope of both sides at sigma: upper, then lower
proc ::avert::yield::sides {first second limit sigma} {
    set values [lmap {offset slope} $first {expr {$offset + $sigma * $slope}}]
    set most [::tcl::mathfunc::max {*}$values]
    set least [::tcl::mathfunc::min {*}$values]
    set most_slope [lindex $first [expr {2 * [lsearch -exact -real $values $most] + 1}]]
    set least_slope [lindex $first [expr {2 * [lsearch -exact -real $values $least] + 1}]]
    set values [lmap {offset slope} $second {expr {$offset + $sigma * $slope}}]
    set most2 [::tcl::mathfunc::max {*}$values]
    set least2 [::tcl::mathfunc::min {*}$values]
    set most_slope [expr {$most_slope + [lindex $second [expr {2 * [lsearch -exact -real $values $most2] + 1}]]}]
    set least_slope [expr {$least_slope + [lindex $second [expr {2 * [lsearch -exact -real $values $least2] + 1}]]}]
    lassign $limit offset slope
    set bound [expr {$offset + $sigma * $slope}]
    return [list [expr {$most + $most2 - $bound}] [expr {$most_slope - $slope}] \
                [expr {-$least - $least2 - $bound}] [expr {-$least_slope - $slope}]]
}

# Newton steps from a point where one side is positive toward its root
# Direction -1 walks down in sigma, 1 walks up; returns "" where the side
# never reaches zero that way.
proc ::avert::yield::edge {first second limit side sigma value direction} {
    variable ceiling
    lassign $value excess slope
    for {set step 0} {$step < 200} {incr step} {
        if {$excess <= 0} {
            return $sigma
        }
        if {$slope * $direction >= 0} {
            return ""
        }
        set next [expr {$sigma - $excess / $slope}]
        if {$next < 0 || $next > $ceiling} {
            return ""
        }
        if {abs($next - $sigma) < 1e-12} {
            return $next
        }
        set sigma $next
        lassign [lrange [sides $first $second $limit $sigma] $side [expr {$side + 1}]] excess slope
    }
    error "the INL interval search did not settle in 200 steps"
}

# Share of draws that pass at sigma_u: dnl, inl or both
proc ::avert::yield::share {result sigma_u {which both}} {
    set count [dict get $result count]
    set passed 0
    foreach a [dict get $result dnl_low] b [dict get $result dnl_high] \
            c [dict get $result inl_low] d [dict get $result inl_high] {
        switch -- $which {
            dnl {set ok [expr {$sigma_u >= $a && $sigma_u <= $b}]}
            inl {set ok [expr {$sigma_u >= $c && $sigma_u <= $d}]}
            both {set ok [expr {$sigma_u >= max($a, $c) && $sigma_u <= min($b, $d)}]}
            default {error "unknown limit '$which'"}
        }
        incr passed $ok
    }
    return [expr {double($passed) / $count}]
}

# Probability that every one of samples DACs passes
proc ::avert::yield::probability {result sigma_u samples {which both}} {
    return [expr {[share $result $sigma_u $which] ** $samples}]
}

# Largest sigma_u at which the share that passes both limits reaches need
proc ::avert::yield::largest {result need} {
    variable ceiling
    if {[share $result 0.0] < $need} {
        return 0.0
    }
    set low 0.0
    set high $ceiling
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[share $result $middle] >= $need} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}
