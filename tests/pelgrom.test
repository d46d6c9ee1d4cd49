# Pelgrom fit and stack arithmetic tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require cmdline
package require avert::pelgrom
package require avert::characterise

# Exact points of a known transistor model
proc fet_points {a0 a1 ab} {
    set fit [dict create a0 $a0 a1 $a1 ab $ab]
    set points {}
    foreach {w l gmid pairs} {0.42 5 23.3 80 0.42 5 8.7 80 1 15 23.6 40 1 15 8.9 80
                               5 2 24.2 120 5 2 9.8 80 1 45 23.7 80 0.42 45 8.4 60} {
        lappend points [dict create w $w l $l gmid $gmid pairs $pairs \
                            sigma [avert::pelgrom::fet_sigma $fit $w $l $gmid]]
    }
    return $points
}

# Relative difference
proc off {a b} {
    return [expr {abs($a / $b - 1.0)}]
}

test pelgrom-1.1 {the transistor fit recovers exact threshold terms} -body {
    set fit [avert::pelgrom::fet_fit [fet_points 3.4e-3 0.75e-3 0]]
    list [expr {[off [dict get $fit a0] 3.4e-3] < 1e-6}] \
        [expr {[off [dict get $fit a1] 0.75e-3] < 1e-6}] \
        [expr {[dict get $fit ab] < 1e-5}]
} -result {1 1 1}

test pelgrom-1.2 {the transistor fit finds a current-factor term from two densities} -body {
    set fit [avert::pelgrom::fet_fit [fet_points 3.4e-3 0.75e-3 0.01]]
    list [expr {[off [dict get $fit a0] 3.4e-3] < 1e-4}] \
        [expr {[off [dict get $fit a1] 0.75e-3] < 1e-3}] \
        [expr {[off [dict get $fit ab] 0.01] < 1e-3}]
} -result {1 1 1}

test pelgrom-1.3 {unequal points give the same fit in both orders} -body {
    set points [fet_points 3.4e-3 0.75e-3 0]
    # Scatter the points so that the fit is a compromise
    set scattered {}
    foreach point $points factor {1.10 0.93 1.04 0.88 1.12 0.97 0.91 1.06} {
        dict set point sigma [expr {[dict get $point sigma] * $factor}]
        lappend scattered $point
    }
    set forward [avert::pelgrom::fet_fit $scattered]
    set backward [avert::pelgrom::fet_fit [lreverse $scattered]]
    list [expr {[dict get $forward a0] == [dict get $backward a0]}] \
        [expr {[dict get $forward a1] == [dict get $backward a1]}] \
        [expr {[dict get $forward ab] == [dict get $backward ab]}] \
        [expr {[lindex [avert::pelgrom::spread [dict get $forward residuals]] 0] > 0.01}]
} -result {1 1 1 1}

test pelgrom-1.4 {a transistor fit of two points fails} -body {
    avert::pelgrom::fet_fit [lrange [fet_points 3.4e-3 0.75e-3 0] 0 1]
} -returnCodes error -result {a transistor fit needs at least 3 points, got 2}

test pelgrom-1.5 {a transistor fit of one width fails} -body {
    set points [lmap point [fet_points 3.4e-3 0.75e-3 0] {
        if {[dict get $point w] != 1} continue
        set point
    }]
    avert::pelgrom::fet_fit $points
} -returnCodes error -result {a transistor fit needs at least 2 widths to find its width term}

test pelgrom-1.6 {a garbled sigma fails} -body {
    set points [fet_points 3.4e-3 0.75e-3 0]
    lset points 2 [dict replace [lindex $points 2] sigma 0.0x1]
    avert::pelgrom::fet_fit $points
} -returnCodes error -result {fit point has a bad sigma '0.0x1'}

test pelgrom-1.7 {a point without gm/ID fails} -body {
    set points [fet_points 3.4e-3 0.75e-3 0]
    lset points 0 [dict remove [lindex $points 0] gmid]
    avert::pelgrom::fet_fit $points
} -returnCodes error -match glob -result {fit point has no gmid: *}

test pelgrom-1.8 {a negative sigma fails} -body {
    set points [fet_points 3.4e-3 0.75e-3 0]
    lset points 1 [dict replace [lindex $points 1] sigma -0.01]
    avert::pelgrom::fet_fit $points
} -returnCodes error -result {fit point has a bad sigma '-0.01'}

test pelgrom-2.1 {the resistor fit recovers its slope} -body {
    set fit [dict create ar 0.0464]
    set points {}
    foreach {w l} {0.35 10 0.69 40 5.73 640} {
        lappend points [dict create w $w l $l pairs 100 sigma [avert::pelgrom::res_sigma $fit $w $l]]
    }
    expr {[off [dict get [avert::pelgrom::res_fit $points] ar] 0.0464] < 1e-12}
} -result 1

test pelgrom-2.2 {the resistor fit weights each point by its pairs} -body {
    # Two points that disagree by a factor of two; the heavier one wins
    set points [list [dict create w 1 l 1 pairs 300 sigma 0.01] \
                    [dict create w 1 l 1 pairs 100 sigma 0.02]]
    set one [dict get [avert::pelgrom::res_fit $points] ar]
    set other [dict get [avert::pelgrom::res_fit [lreverse $points]] ar]
    list [expr {$one == $other}] [expr {$one > 0.01 && $one < 0.015}]
} -result {1 1}

test pelgrom-3.1 {a line through exact points} -body {
    lassign [avert::pelgrom::line {{40 1.3e5} {10 3.4e4} {160 5.14e5}}] slope offset
    list [format %.6g $slope] [format %.6g $offset]
} -result {3200 2000}

test pelgrom-3.2 {the spread finds the largest magnitude in both orders} -body {
    list [avert::pelgrom::spread {0.1 -0.3}] [avert::pelgrom::spread {-0.3 0.1}]
} -result {{0.22360679774997896 0.3} {0.22360679774997896 0.3}}

test stack-1.1 {a length past the longest bin becomes a stack} -body {
    list [avert::characterise::stack 45 20] [avert::characterise::stack 20 20] \
        [avert::characterise::stack 20.01 20]
} -result {{3 15.0} {1 20.0} {2 10.005}}

test stack-1.2 {one device keeps its own gm and gds} -body {
    lassign [avert::characterise::stack_small_signal {{2e-7 1e-10 4e-8}}] gm gds
    list [expr {[off $gm 2e-7] < 1e-12}] [expr {[off $gds 1e-10] < 1e-12}]
} -result {1 1}

test stack-1.3 {two unequal devices against the hand formula, in both orders} -body {
    set first {2.0e-7 3.0e-9 4.0e-8}
    set second {1.5e-7 1.0e-10 3.0e-8}
    set results {}
    foreach {bottom top} [list $first $second $second $first] {
        lassign $bottom gm1 gds1
        lassign $top gm2 gds2 gmbs2
        set sum [expr {$gds1 + $gm2 + $gmbs2 + $gds2}]
        set gm [expr {($gm1 * ($gm2 + $gmbs2 + $gds2) + $gds1 * $gm2) / $sum}]
        set gds [expr {$gds1 * $gds2 / $sum}]
        lassign [avert::characterise::stack_small_signal [list $bottom $top]] got_gm got_gds
        lappend results [expr {[off $got_gm $gm] < 1e-12}] [expr {[off $got_gds $gds] < 1e-12}]
    }
    set results
} -result {1 1 1 1}

test stack-1.4 {a device with no output conductance fails} -body {
    avert::characterise::stack_small_signal {{2e-7 0 4e-8}}
} -returnCodes error -result {a stacked device has gds 0}

test sweep-1.1 {gm/ID between sweep points follows ln(ID)} -body {
    set rows {{0.4 1e-9 25.0} {0.5 1e-8 23.0} {0.6 1e-7 19.0}}
    list [avert::characterise::gmid_at $rows 1e-8] \
        [format %.6f [avert::characterise::gmid_at $rows [expr {sqrt(1e-9 * 1e-8)}]]] \
        [format %.6f [avert::characterise::gmid_at [lreverse $rows] [expr {sqrt(1e-9 * 1e-8)}]]]
} -result {23.0 24.000000 24.000000}

test sweep-1.2 {a current outside the sweep fails} -body {
    avert::characterise::gmid_at {{0.4 1e-9 25.0} {0.5 1e-8 23.0}} 2e-8
} -returnCodes error -result {2e-08 A lies outside the gm/ID sweep}

test chunks-1.1 {pairs split into nearly equal decks} -body {
    list [avert::characterise::chunks 1000 500] [avert::characterise::chunks 7 3] \
        [avert::characterise::chunks 40 500]
} -result {{1 500 2 500} {1 3 2 2 3 2} {1 40}}

test deviation-1.1 {sample standard deviation} -body {
    avert::characterise::deviation {1 2 3 4}
} -result 1.2909944487358056

test deviation-1.2 {one value has no deviation} -body {
    avert::characterise::deviation {1}
} -returnCodes error -result {a standard deviation needs 2 values or more}

cleanupTests
