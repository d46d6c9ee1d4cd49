# Pelgrom fits
package provide avert::pelgrom 0.1

namespace eval ::avert::pelgrom {}

# Single-device sigma of I/I from the fitted transistor model
proc ::avert::pelgrom::fet_sigma {fit w l gmid} {
    set vt [expr {[dict get $fit a0] + [dict get $fit a1] / $w}]
    set beta [dict get $fit ab]
    return [expr {sqrt(($gmid * $vt) ** 2 + $beta ** 2) / sqrt($w * $l)}]
}

# Single-device sigma of V_T in volts
proc ::avert::pelgrom::fet_vt {fit w l} {
    return [expr {([dict get $fit a0] + [dict get $fit a1] / $w) / sqrt($w * $l)}]
}

# Single-device sigma of R/R
proc ::avert::pelgrom::res_sigma {fit w l} {
    return [expr {[dict get $fit ar] / sqrt($w * $l)}]
}

# Put points in one order so that the sums do not depend on the caller's
proc ::avert::pelgrom::ordered {points keys} {
    set rows {}
    foreach point $points {
        foreach key [concat $keys sigma pairs] {
            if {![dict exists $point $key]} {
                error "fit point has no $key: $point"
            }
            set value [dict get $point $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "fit point has a bad $key '$value'"
            }
        }
        set row {}
        foreach key [concat $keys sigma] {
            lappend row [expr {double([dict get $point $key])}]
        }
        lappend row [dict get $point pairs]
        lappend rows $row
    }
    for {set index [expr {[llength $keys]}]} {$index >= 0} {incr index -1} {
        set rows [lsort -real -index $index $rows]
    }
    return $rows
}

# Solve a small dense system by Gaussian elimination
proc ::avert::pelgrom::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $best $column])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $column]) < 1e-300} {
            error "the fit is singular: the points do not separate its terms"
        }
        if {$best != $column} {
            set swap [lindex $matrix $best]
            lset matrix $best [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $best]
            lset vector $best [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Weighted least squares of rows {basis... target weight}
proc ::avert::pelgrom::least_squares {rows} {
    return [solve {*}[normal_equations $rows]]
}

# Fit sigma(I/I) * sqrt(W L) = sqrt((gm/ID * (a0 + a1/W))^2 + ab^2)
# Points are dicts of w, l (um), gmid (1/V), sigma (single device, I/I)
# and pairs; each relative residual is weighted by its pair count.
proc ::avert::pelgrom::fet_fit {points} {
    set rows [ordered $points {w l gmid}]
    if {[llength $rows] < 3} {
        error "a transistor fit needs at least 3 points, got [llength $rows]"
    }
    set widths [lsort -unique -real [lmap row $rows {lindex $row 0}]]
    if {[llength $widths] < 2} {
        error "a transistor fit needs at least 2 widths to find its width term"
    }

    # Start from the threshold terms alone, a linear fit
    set linear {}
    foreach row $rows {
        lassign $row w l gmid sigma pairs
        set target [expr {$sigma * sqrt($w * $l) / $gmid}]
        lappend linear [list [expr {1.0 / $target}] [expr {1.0 / ($w * $target)}] 1.0 $pairs]
    }
    lassign [least_squares $linear] a0 a1
    set c 0.0

    # Add the current-factor term by damped Gauss-Newton, c = ab^2 kept at 0 or above
    set damping 1e-3
    set cost [fet_cost $rows $a0 $a1 $c]
    for {set step 0} {$step < 200} {incr step} {
        set system {}
        foreach row $rows {
            lassign $row w l gmid sigma pairs
            set vt [expr {$a0 + $a1 / $w}]
            set root [expr {sqrt($gmid ** 2 * $vt ** 2 + $c)}]
            set scale [expr {1.0 / (sqrt($w * $l) * $sigma)}]
            set model [expr {$root * $scale}]
            set d0 [expr {$gmid ** 2 * $vt / $root * $scale}]
            lappend system [list $d0 [expr {$d0 / $w}] [expr {0.5 / $root * $scale}] \
                                [expr {1.0 - $model}] $pairs]
        }
        lassign [normal_equations $system] matrix vector
        for {set i 0} {$i < 3} {incr i} {
            lset matrix $i $i [expr {[lindex $matrix $i $i] * (1.0 + $damping)}]
        }
        lassign [solve $matrix $vector] d0 d1 dc
        set next_c [expr {max(0.0, $c + $dc)}]
        set next [fet_cost $rows [expr {$a0 + $d0}] [expr {$a1 + $d1}] $next_c]
        if {$next < $cost} {
            set a0 [expr {$a0 + $d0}]
            set a1 [expr {$a1 + $d1}]
            set c $next_c
            set damping [expr {max(1e-9, $damping / 3.0)}]
            if {$cost - $next < 1e-15 * $cost} {
                set cost $next
                break
            }
            set cost $next
        } else {
            set damping [expr {$damping * 10.0}]
            if {$damping > 1e12} {
                break
            }
        }
    }

    set fit [dict create a0 $a0 a1 $a1 ab [expr {sqrt($c)}]]
    dict set fit points [llength $rows]
    dict set fit residuals [fet_residuals $fit $rows]
    return $fit
}

# Weighted sum of squared relative residuals
proc ::avert::pelgrom::fet_cost {rows a0 a1 c} {
    set cost 0.0
    foreach row $rows {
        lassign $row w l gmid sigma pairs
        set model [expr {sqrt($gmid ** 2 * ($a0 + $a1 / $w) ** 2 + $c) / sqrt($w * $l)}]
        set cost [expr {$cost + $pairs * ($model / $sigma - 1.0) ** 2}]
    }
    return $cost
}

# Relative residuals in the given row order
proc ::avert::pelgrom::fet_residuals {fit rows} {
    set residuals {}
    foreach row $rows {
        lassign $row w l gmid sigma pairs
        lappend residuals [expr {[fet_sigma $fit $w $l $gmid] / $sigma - 1.0}]
    }
    return $residuals
}

# Normal equations of rows {basis... target weight}
proc ::avert::pelgrom::normal_equations {system} {
    set size [expr {[llength [lindex $system 0]] - 2}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $system {
        set residual [lindex $row end-1]
        set weight [lindex $row end]
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + $weight * [lindex $row $i] * $residual}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $weight * [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [list $matrix $vector]
}

# Fit sigma(R/R) * sqrt(w l) = ar, relative residuals weighted by pairs
proc ::avert::pelgrom::res_fit {points} {
    set rows [ordered $points {w l}]
    if {[llength $rows] < 1} {
        error "a resistor fit needs at least 1 point"
    }
    set top 0.0
    set bottom 0.0
    foreach row $rows {
        lassign $row w l sigma pairs
        set u [expr {1.0 / (sqrt($w * $l) * $sigma)}]
        set top [expr {$top + $pairs * $u}]
        set bottom [expr {$bottom + $pairs * $u * $u}]
    }
    set fit [dict create ar [expr {$top / $bottom}]]
    set residuals {}
    foreach row $rows {
        lassign $row w l sigma pairs
        lappend residuals [expr {[res_sigma $fit $w $l] / $sigma - 1.0}]
    }
    dict set fit points [llength $rows]
    dict set fit residuals $residuals
    return $fit
}

# Straight line y = slope x + offset through points {x y}
proc ::avert::pelgrom::line {points} {
    if {[llength $points] < 2} {
        error "a line needs at least 2 points"
    }
    set points [lsort -real -index 0 $points]
    set rows {}
    foreach point $points {
        lassign $point x y
        lappend rows [list $x 1.0 $y 1.0]
    }
    return [least_squares $rows]
}

# Root mean square and largest magnitude of a list
proc ::avert::pelgrom::spread {values} {
    set sum 0.0
    set largest 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
        set largest [expr {max($largest, abs($value))}]
    }
    return [list [expr {sqrt($sum / [llength $values])}] $largest]
}
