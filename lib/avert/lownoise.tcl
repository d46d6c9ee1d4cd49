# Low-noise study of avert size
package provide avert::lownoise 0.1

namespace eval ::avert::lownoise {
    variable boltzmann 1.380649e-23

    # Settling may use this share of its limit by hand. The rest is left for
    # the decoder's skew, the device capacitance at OUT and the layout's wiring.
    variable settle_share 0.85

    # VB capacitor grid, as multiples of the sized capacitor
    variable cvb_steps {1 1.5 2 3 4 6 8}

    # Mirror ratios tried, as multiples of the sized one, up to the bias budget
    variable mirror_steps {1 1.5 2 3 4}

    # Bisection of the output capacitor
    variable bisections 40

    # A changed design aims this share below the limit, because the bias is
    # sized again for it and its resistor segments round the estimate
    variable headroom 1e-3
}

# Noise of one design at one corner, V rms from its three terms
# A model holds what was measured for the sized unit at the corner: the
# current noise spectrum of one unit on a quiet VB line (frequency and A^2/Hz
# pairs), its gm and its gate capacitance on VB, with r1, R_B, the unit
# counts, the load, the wiring and the temperature. A design may change the
# source (its gm/ID and gate area at the corner), the mirror ratio, the VB
# capacitor and the capacitor at OUT.
proc ::avert::lownoise::estimate {model design} {
    variable boltzmann
    foreach key {spectrum gm cgate gmid gate kelvin r1 rb m cvb coarse fine load wiring} {
        if {![dict exists $model $key]} {
            error "noise model has no $key"
        }
    }
    foreach key {gmid gate m cvb cout} {
        if {![dict exists $design $key]} {
            error "noise design has no $key"
        }
    }
    set spectrum [dict get $model spectrum]
    if {[llength $spectrum] < 4 || [llength $spectrum] % 2} {
        error "noise model: the unit spectrum needs at least two frequency and density pairs"
    }

    # Source scaling: channel noise and gm follow gm/ID, gate capacitance the gate area
    set scale [expr {double([dict get $design gmid]) / [dict get $model gmid]}]
    set gm [expr {[dict get $model gm] * $scale}]
    set cgate [expr {[dict get $model cgate] * [dict get $design gate] / [dict get $model gate]}]

    # Bias line: R_B follows 1/I_REF
    set m [dict get $design m]
    set rb [expr {[dict get $model rb] * [dict get $model m] / double($m)}]
    set fourkt [expr {4 * $boltzmann * [dict get $model kelvin]}]
    set conductance [expr {$m * $gm + 1.0 / $rb}]
    set coarse [dict get $model coarse]
    set fine [dict get $model fine]
    set line_capacitance [expr {[dict get $design cvb] + ($coarse + $fine + $m) * $cgate}]

    # Output: R1 + R2 into the load, the wiring and the capacitor at OUT
    set r1 [dict get $model r1]
    set total [expr {($fine + 1) * $r1}]
    set capacitance [expr {[dict get $model load] + [dict get $model wiring] + [dict get $design cout]}]
    set own_gain [expr {$coarse * $total ** 2 + $fine * $r1 ** 2}]
    set line_gain [expr {($coarse * $total + $fine * $r1) ** 2}]
    set two_pi [expr {2 * acos(-1)}]

    # Integrate each term through the output pole
    set unit 0.0
    set line 0.0
    set thermal 0.0
    set previous ""
    foreach {frequency density} $spectrum {
        if {![string is double -strict $frequency] || ![string is double -strict $density]
                || $frequency <= 0 || $density < 0} {
            error "noise model: '$frequency $density' is not a frequency and a density"
        }
        set density [expr {$density * $scale}]
        set pole [expr {1.0 / (1.0 + ($two_pi * $frequency * $total * $capacitance) ** 2)}]
        set own [expr {$density * $own_gain * $pole}]
        set vb [expr {($m * $density + $fourkt / $rb) \
                          / ($conductance ** 2 + ($two_pi * $frequency * $line_capacitance) ** 2)}]
        set shared [expr {$gm ** 2 * $vb * $line_gain * $pole}]
        set resistor [expr {$fourkt * $total * $pole}]
        if {$previous ne ""} {
            lassign $previous f0 own0 shared0 resistor0
            if {$frequency <= $f0} {
                error "noise model: the spectrum's frequencies do not rise at $frequency Hz"
            }
            set step [expr {$frequency - $f0}]
            set unit [expr {$unit + ($own + $own0) / 2 * $step}]
            set line [expr {$line + ($shared + $shared0) / 2 * $step}]
            set thermal [expr {$thermal + ($resistor + $resistor0) / 2 * $step}]
        }
        set previous [list $frequency $own $shared $resistor]
    }
    return [dict create unit [expr {sqrt($unit)}] bias [expr {sqrt($line)}] resistor [expr {sqrt($thermal)}] \
                total [expr {sqrt($unit + $line + $thermal)}]]
}

# Worst total over the corners, as {corner volts}
proc ::avert::lownoise::worst {models design} {
    set worst ""
    dict for {corner model} $models {
        set candidate [dict create gmid [dict get $design gmid $corner] gate [dict get $design gate] \
                           m [dict get $design m] cvb [dict get $design cvb] cout [dict get $design cout]]
        set total [dict get [estimate $model $candidate] total]
        if {$worst eq "" || $total > [lindex $worst 1]} {
            set worst [list $corner $total]
        }
    }
    if {$worst eq ""} {
        error "noise study: no corner to judge"
    }
    return $worst
}

# Largest capacitance at OUT on chip that keeps the mid-code step settling
# One LSB must settle to half an LSB, which takes ln 2 time constants of
# R1 + R2 at the corner with the most resistance.
proc ::avert::lownoise::largest_cout {settle} {
    variable settle_share
    foreach key {limit r1 load wiring} {
        if {![dict exists $settle $key]} {
            error "noise study: the settling budget has no $key"
        }
    }
    set total [expr {8 * [dict get $settle r1]}]
    if {[dict exists $settle units]} {
        set total [expr {[dict get $settle units] * [dict get $settle r1]}]
    }
    set allowed [expr {$settle_share * [dict get $settle limit] / (log(2) * $total)}]
    return [expr {max(0.0, $allowed - [dict get $settle load] - [dict get $settle wiring])}]
}

# Area change of a design against the sized one, um^2
# Every slot of the array holds a source, so the array grows with the gate
# area; the mirror holds M replicas, R_B shrinks with 1/M, and both
# capacitors are drawn at the VB capacitor's density.
proc ::avert::lownoise::area_change {area base design} {
    foreach key {array replica_rest rb cvb density} {
        if {![dict exists $area $key]} {
            error "noise study: the area model has no $key"
        }
    }
    set gate [dict get $design gate]
    set base_gate [dict get $base gate]
    set array [expr {[dict get $area array] * ($gate / $base_gate - 1)}]
    set replica [expr {$gate + [dict get $area replica_rest]}]
    set base_replica [expr {$base_gate + [dict get $area replica_rest]}]
    set mirror [expr {[dict get $design m] * $replica - [dict get $base m] * $base_replica}]
    set resistor [expr {[dict get $area rb] * (double([dict get $base m]) / [dict get $design m] - 1)}]
    set capacitor [expr {[dict get $area cvb] * ([dict get $design cvb] / [dict get $base cvb] - 1)}]
    set output [expr {[dict get $design cout] / [dict get $area density]}]
    return [expr {$array + $mirror + $resistor + $capacitor + $output}]
}

# Least-area design that meets the limit at every corner
# Sources are {gmid {corner value ...} gate um^2 text words}, the sized one
# first. Returns a dict of base, proposal (or ""), quietest and the searched
# count; each design carries its worst corner, noise and area change.
proc ::avert::lownoise::study {models base sources limit settle area m_max} {
    variable cvb_steps
    variable mirror_steps
    variable bisections
    variable headroom
    if {![string is double -strict $limit] || $limit <= 0} {
        error "noise study: the limit '$limit' is not a positive number"
    }
    if {![string is integer -strict $m_max] || $m_max < [dict get $base m]} {
        error "noise study: the largest mirror ratio '$m_max' is below the sized [dict get $base m]"
    }
    set cmax [largest_cout $settle]

    # Sized design
    lassign [worst $models $base] corner noise
    set result [dict create limit $limit cmax $cmax \
                    base [dict merge $base [dict create corner $corner noise $noise area 0.0]] \
                    proposal "" quietest "" searched 0]
    if {$noise <= $limit} {
        dict set result proposal [dict get $result base]
        return $result
    }
    set aim [expr {$limit * (1 - $headroom)}]

    # Mirror ratios
    set ratios {}
    foreach step $mirror_steps {
        set ratio [expr {min($m_max, int(round($step * [dict get $base m])))}]
        if {$ratio ni $ratios} {
            lappend ratios $ratio
        }
    }
    if {$m_max ni $ratios} {
        lappend ratios $m_max
    }

    set best ""
    set quietest ""
    set searched 0
    foreach source $sources {
        foreach ratio $ratios {
            foreach step $cvb_steps {
                incr searched
                set design [dict merge $source [dict create m $ratio \
                                cvb [expr {$step * [dict get $base cvb]}] cout $cmax]]

                # Quietest at the most capacitance that settles
                lassign [worst $models $design] corner noise
                if {$quietest eq "" || $noise < [dict get $quietest noise]} {
                    set quietest [dict merge $design [dict create corner $corner noise $noise \
                                                          area [area_change $area $base $design]]]
                }
                if {$noise > $aim} {
                    continue
                }

                # Least capacitance at OUT that meets the limit
                dict set design cout 0.0
                lassign [worst $models $design] corner noise
                if {$noise > $aim} {
                    set low 0.0
                    set high $cmax
                    for {set index 0} {$index < $bisections} {incr index} {
                        set middle [expr {($low + $high) / 2}]
                        dict set design cout $middle
                        if {[lindex [worst $models $design] 1] <= $aim} {
                            set high $middle
                        } else {
                            set low $middle
                        }
                    }
                    dict set design cout $high
                    lassign [worst $models $design] corner noise
                }
                set change [area_change $area $base $design]
                set design [dict merge $design [dict create corner $corner noise $noise area $change]]
                if {$best eq "" || $change < [dict get $best area]
                        || ($change == [dict get $best area] && $noise < [dict get $best noise])} {
                    set best $design
                }
            }
        }
    }
    dict set result proposal $best
    dict set result quietest $quietest
    dict set result searched $searched
    return $result
}
