# Unit array bias
package provide avert::bias 0.1
package require avert::config
package require avert::schematic
package require avert::ngspice
package require avert::characterise

namespace eval ::avert::bias {
    # Reference current that the mirror divides down to I_U
    variable reference 200e-9

    # Cascode bias target and the window it must keep at every corner
    variable vcas_target 0.8
    variable vcas_window {0.7 0.9}

    # The tap may miss the target by this much at the nominal corner
    variable tap_tolerance 0.01
    variable most_segments 64

    # Whole bias current budget
    variable budget 1e-6

    # VB capacitor: probe geometry, longest model bin, and the AC probe frequency
    variable cap_width 10
    variable cap_length 20
    variable probe_frequency 1e4

    # The bias check must give I_U and the capacitor within these shares of their targets
    variable current_tolerance 0.01
    variable cap_tolerance 0.02

    # Margins of one res_xhigh_po segment around its body, from the trim8_res
    # cell (2.24 um by 43.03 um around a 0.69/37.33 um resistor)
    variable res_margin_w 1.55
    variable res_margin_l 5.70

    variable nfet sky130_fd_pr__nfet_01v8
    variable grid 0.005
    variable res_grid 0.01
}

# Kit subcircuit of a res_xhigh_po width
proc ::avert::bias::resistor_model {width} {
    return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $width]]
}

# Segments of R_B for a reference current
# R per segment comes from the sheet and end resistance of the table at the
# nominal corner. The fewest equal segments whose best tap puts V_CAS within
# the tolerance win, because every segment adds its two contact heads.
proc ::avert::bias::segments {vdd vb current table width} {
    variable vcas_target
    variable tap_tolerance
    variable most_segments
    variable res_grid
    foreach {name value} [list vdd $vdd vb $vb current $current] {
        if {![::avert::ngspice::number $value]} {
            error "bias: $name '$value' is not a number"
        }
    }
    if {$vb <= 0 || $vb >= $vdd} {
        error "bias: VB [format %g $vb] V lies outside 0 to the supply [format %g $vdd] V"
    }
    if {$vb >= $vcas_target} {
        error "bias: VB [format %.4f $vb] V is not below the V_CAS target $vcas_target V"
    }
    if {$current <= 0} {
        error "bias: the reference current [format %g $current] A must be above 0"
    }
    if {![dict exists $table widths $width]} {
        error "bias: the resistor table has no width $width"
    }
    lassign [dict get $table widths $width] sheet end

    # Try counts from two up
    set total [expr {($vdd - $vb) / $current}]
    set ratio [expr {($vcas_target - $vb) / ($vdd - $vb)}]
    for {set count 2} {$count <= $most_segments} {incr count} {
        set l [expr {round(($total / $count - $end) * $width / $sheet / $res_grid) * $res_grid}]
        if {$l > [dict get $table l_max]} {
            continue
        }
        if {$l < [dict get $table l_min]} {
            break
        }
        set cas [expr {min($count - 1, max(1, int(round($count * $ratio))))}]
        set vcas [expr {$vb + ($vdd - $vb) * $cas / double($count)}]
        if {abs($vcas - $vcas_target) <= $tap_tolerance + 1e-12} {
            set segment [expr {$sheet * $l / $width + $end}]
            return [dict create rb_w $width rb_l [format %.2f $l] rb_top [expr {$count - $cas}] rb_cas $cas \
                        segment $segment r_b [expr {$count * $segment}] vcas $vcas]
        }
    }
    error "bias: no count of up to $most_segments equal segments of $width um puts V_CAS within\
        [format %g [expr {1e3 * $tap_tolerance}]] mV of $vcas_target V inside the characterised lengths"
}

# Count and width of the VB capacitor from one probe device
# The count is the least that reaches the target with probe-sized devices,
# and the width is then trimmed so that they give the target together.
proc ::avert::bias::capacitor {target probe width length} {
    variable grid
    if {![::avert::ngspice::number $target] || $target < 0} {
        error "bias: capacitor target '$target' must be 0 or more"
    }
    if {![::avert::ngspice::number $probe] || $probe <= 0} {
        error "bias: the probe capacitance '$probe' must be above 0"
    }
    if {$target == 0} {
        return [dict create cvb_m 0 cvb_w $width cvb_l $length]
    }
    set count [expr {int(ceil($target / $probe - 1e-9))}]
    set trimmed [expr {ceil($width * $target / ($count * $probe) / $grid - 1e-6) * $grid}]
    set trimmed [expr {max(0.42, $trimmed)}]
    return [dict create cvb_m $count cvb_w [format %g $trimmed] cvb_l $length]
}

# Drawn area estimate in um^2
# The resistor segments take the margins of the trim8_res cell, the
# transistors their gate area.
proc ::avert::bias::area {design cell} {
    variable res_margin_w
    variable res_margin_l
    dict with design {}
    set count [expr {$rb_top + $rb_cas}]
    set resistor [expr {$count * ($rb_w + $res_margin_w) * ($rb_l + $res_margin_l)}]
    set replica [expr {[dict get $cell src_w] * [dict get $cell src_l] \
                           + [dict get $cell cas_w] * [dict get $cell cas_l] \
                           + [dict get $cell sw_w] * [dict get $cell sw_l]}]
    set mirror [expr {$bias_m * $replica}]
    set capacitor [expr {$cvb_m * $cvb_w * $cvb_l}]
    return [dict create resistor $resistor mirror $mirror capacitor $capacitor \
                total [expr {$resistor + $mirror + $capacitor}]]
}

# Reference branch lines: M copies of the unit's source stack, cascode and
# output switch, with the switch drain on VB
proc ::avert::bias::reference_lines {cell mult} {
    variable nfet
    set count [dict get $cell src_stack]
    set part [format %g [expr {[dict get $cell src_l] / $count}]]
    set lines {}
    set below 0
    for {set index 1} {$index <= $count} {incr index} {
        set above [expr {$index == $count ? "ref_s" : "ref_n$index"}]
        lappend lines "Xrefs$index $above vb $below 0 $nfet W=[dict get $cell src_w] L=$part m=$mult"
        set below $above
    }
    lappend lines "Xrefc ref_c vcas ref_s 0 $nfet W=[dict get $cell cas_w] L=[dict get $cell cas_l] m=$mult"
    lappend lines "Xrefw vb vdd ref_c 0 $nfet W=[dict get $cell sw_w] L=[dict get $cell sw_l] m=$mult"
    return $lines
}

# Nodes of the R_B string from VDD through the V_CAS tap to VB
proc ::avert::bias::string_nodes {top cas supply tap gate} {
    set nodes [list $supply]
    for {set index 1} {$index < $top} {incr index} {
        lappend nodes t$index
    }
    lappend nodes $tap
    for {set index 1} {$index < $cas} {incr index} {
        lappend nodes c$index
    }
    lappend nodes $gate
    return $nodes
}

# R_B string from VDD through the V_CAS tap to VB
proc ::avert::bias::string_lines {design} {
    dict with design {}
    set model [resistor_model $rb_w]
    set nodes [string_nodes $rb_top $rb_cas vdd vcas vb]
    set lines {}
    for {set index 0} {$index < [llength $nodes] - 1} {incr index} {
        lappend lines "Xrb[expr {$index + 1}] [lindex $nodes $index] [lindex $nodes $index+1] 0 $model L=$rb_l m=1"
    }
    return $lines
}

# Lines that read the capacitance of a device at the DC voltage of node
# A copy of the device has its gate follow the node and an AC source in
# series, so the AC current is its own and the node is left alone.
proc ::avert::bias::probe_lines {node w l mult} {
    variable nfet
    return [list "EPROBE probe_dc 0 $node 0 1" "VPROBE probe probe_dc dc 0 ac 1" \
                "XPROBE 0 probe 0 0 $nfet W=$w L=$l m=$mult"]
}

proc ::avert::bias::probe_control {} {
    variable probe_frequency
    set frequency [format %g $probe_frequency]
    return [list "ac lin 1 $frequency $frequency" \
                "let probe_c = -imag(i(vprobe))/(2*pi*$frequency)" "print probe_c"]
}

# Replica at I_U for VB, and a probe capacitor at that VB
# The reference gives way above the supply, because a plain ideal source can
# settle the stacked source at a false VB in the kilovolts.
proc ::avert::bias::probe_deck {job definition cell} {
    variable vcas_target
    variable cap_width
    variable cap_length
    set vdd [format %g [dict get $job vdd]]
    set lines [list "* avert size: bias probe at [dict get $definition name]" \
                   [string trimright [::avert::characterise::header $definition 0]] \
                   "VDD vdd 0 $vdd" "VCAS vcas 0 $vcas_target" \
                   "BREF vdd vb I=[format %.6g [dict get $job iunit]]*0.5*(1-tanh((v(vb)-$vdd)/0.05))"]
    lappend lines {*}[reference_lines $cell 1]
    lappend lines {*}[probe_lines vb $cap_width $cap_length 1]
    lappend lines .control op "print v(vb)" {*}[probe_control] .endc .end
    return "[join $lines \n]\n"
}

# The bias as drawn, with a probe copy of its capacitor
proc ::avert::bias::check_deck {job definition cell design} {
    variable nfet
    set lines [list "* avert size: bias check at [dict get $definition name]" \
                   [string trimright [::avert::characterise::header $definition 0]] \
                   "VDD vdd 0 [format %g [dict get $job vdd]]"]
    lappend lines {*}[string_lines $design]
    lappend lines {*}[reference_lines $cell [dict get $design bias_m]]
    set control [list .control op "let iref = -i(vdd)" "print v(vb) v(vcas) iref"]
    lassign [lmap key {cvb_w cvb_l cvb_m} {dict get $design $key}] w l count
    if {$count > 0} {
        lappend lines "XCVB 0 vb 0 0 $nfet W=$w L=$l m=$count" {*}[probe_lines vb $w $l $count]
        lappend control {*}[probe_control]
    }
    lappend lines {*}$control .endc .end
    return "[join $lines \n]\n"
}

# Run prepared decks and stop on the first that failed
proc ::avert::bias::simulate {folders jobs} {
    set results [::avert::ngspice::run_all $folders $jobs ::avert::characterise::quiet]
    foreach folder $folders {
        set result [dict get $results $folder]
        if {[dict get $result status] ne "ok"} {
            error "[dict get $result message] (see [file join $folder run.log])"
        }
    }
}

# Size the bias after the unit cell; report is a command prefix for progress lines
# cell holds the unit's src_w src_l src_stack cas_w cas_l sw_w sw_l, and
# resistor the unit resistor with its value at each corner.
proc ::avert::bias::size {job cell resistor nominal report} {
    variable reference
    variable vcas_window
    variable cap_width
    variable cap_length
    variable budget
    variable current_tolerance
    variable cap_tolerance
    set iunit [dict get $job iunit]
    set vdd [dict get $job vdd]
    set work [file join [dict get $job work] bias]

    # Mirror ratio, unless a noise study chose one
    set mult [expr {max(1, int(round($reference / $iunit)))}]
    if {[dict exists $job bias_m]} {
        set mult [dict get $job bias_m]
    }
    set current [expr {$mult * $iunit}]
    {*}$report "bias: M $mult, I_REF [format %.4g [expr {$current * 1e9}]] nA into M copies of the unit's\
        source, cascode and switch"

    # VB of the replica and the probe capacitance
    set definition [dict get $job corners $nominal]
    set folder [file join $work probe]
    ::avert::ngspice::prepare $folder [probe_deck $job $definition $cell]
    simulate [list $folder] 1
    lassign [::avert::ngspice::values $folder {v(vb) probe_c}] vb probe
    if {$vb <= 0 || $vb >= $vdd} {
        error "bias: the replica settled at VB $vb V, outside the supply (see [file join $folder run.sp])"
    }

    # Reference resistor and tap
    set table [dict get $job tables $nominal res]
    set width [lindex [lsort -real [dict keys [dict get $table widths]]] 0]
    set design [segments $vdd $vb $current $table $width]
    set count [expr {[dict get $design rb_top] + [dict get $design rb_cas]}]
    {*}$report [format "bias: VB %.2f mV at %s from a replica at %g nA, so R_B = (VDD - VB)/I_REF = %.4f MOhm" \
                    [expr {$vb * 1e3}] $nominal [expr {$iunit * 1e9}] [expr {($vdd - $vb) / $current / 1e6}]]
    {*}$report [format "bias: R_B of %d res_xhigh_po segments %s/%s um, %.2f kOhm each by the table at %s,\
        tapped after %d for V_CAS %.4f V" $count $width [dict get $design rb_l] \
                    [expr {[dict get $design segment] / 1e3}] $nominal [dict get $design rb_top] [dict get $design vcas]]

    # VB capacitor
    set design [dict merge $design [dict create bias_m $mult] \
                    [capacitor [dict get $job cvb] $probe $cap_width $cap_length]]
    if {[dict get $design cvb_m] > 0} {
        {*}$report [format "bias: nfet_01v8 %g/%g um gives %.4f pF on VB at %s, so the VB capacitor is %d x %s/%s um" \
                        $cap_width $cap_length [expr {$probe * 1e12}] $nominal [dict get $design cvb_m] \
                        [dict get $design cvb_w] [dict get $design cvb_l]]
    } else {
        {*}$report "bias: -cvb 0, so VB has no capacitor"
    }

    # Check the bias as drawn at every corner
    set folders {}
    dict for {corner definition} [dict get $job corners] {
        set folder [file join $work check_$corner]
        ::avert::ngspice::prepare $folder [check_deck $job $definition $cell $design]
        lappend folders $corner $folder
    }
    simulate [dict values $folders] [dict get $job jobs]
    set codes [expr {(1 << [dict get $job bits]) - 1}]
    set checked [dict create]
    {*}$report "bias: corner  VB (mV)  V_CAS (V)  I_REF (nA)  I_U (nA)  span 255 I_U R1 (V)  VB capacitor (pF)"
    dict for {corner folder} $folders {
        lassign [::avert::ngspice::values $folder {v(vb) v(vcas) iref}] corner_vb corner_vcas corner_iref
        set corner_cap 0.0
        if {[dict get $design cvb_m] > 0} {
            set corner_cap [lindex [::avert::ngspice::values $folder probe_c] 0]
        }
        set unit [expr {$corner_iref / $mult}]
        set span [expr {$codes * $unit * [dict get $resistor value $corner]}]
        dict set checked $corner [dict create vb $corner_vb vcas $corner_vcas iref $corner_iref cap $corner_cap span $span]
        {*}$report [format "bias: %-7s %7.2f  %9.4f  %10.3f  %8.4f  %8.4f             %.3f" $corner \
                        [expr {$corner_vb * 1e3}] $corner_vcas [expr {$corner_iref * 1e9}] [expr {$unit * 1e9}] \
                        $span [expr {$corner_cap * 1e12}]]
    }

    # Hold the check to the targets
    lassign $vcas_window low high
    dict for {corner figures} $checked {
        set value [dict get $figures vcas]
        if {$value < $low || $value > $high} {
            error "bias: V_CAS [format %.4f $value] V at $corner lies outside $low to $high V; nothing written"
        }
        if {[dict get $figures iref] > $budget} {
            error "bias: the bias draws [format %.4g [expr {[dict get $figures iref] * 1e6}]] uA at $corner,\
                over the [format %g [expr {$budget * 1e6}]] uA budget; nothing written"
        }
    }
    set unit [expr {[dict get $checked $nominal iref] / $mult}]
    if {abs($unit / $iunit - 1) > $current_tolerance} {
        error "bias: the check gives I_U [format %.4g $unit] A at $nominal against [format %g $iunit] A; nothing written"
    }
    set cap [dict get $checked $nominal cap]
    if {[dict get $design cvb_m] > 0 && abs($cap / [dict get $job cvb] - 1) > $cap_tolerance} {
        error "bias: the VB capacitor gives [format %.4g $cap] F at $nominal against [format %g [dict get $job cvb]] F; nothing written"
    }

    # Area
    set area [area $design $cell]
    {*}$report [format "bias: area estimate %.0f um^2 of reference resistor, %.0f um^2 of mirror gates\
        and %.0f um^2 of capacitor gate, %.0f um^2 in all" [dict get $area resistor] [dict get $area mirror] \
                    [dict get $area capacitor] [dict get $area total]]
    return [dict create design $design vb $vb probe $probe checked $checked area $area nominal $nominal]
}

# Configuration values of a sized bias, in the order they are written
proc ::avert::bias::values {sized} {
    set design [dict get $sized design]
    set values {}
    foreach key {bias_m rb_w rb_l rb_top rb_cas cvb_w cvb_l cvb_m} {
        lappend values $key [dict get $design $key]
    }
    return $values
}

# Comment line of a sized bias for the configuration
proc ::avert::bias::comment {sized} {
    set nominal [dict get $sized nominal]
    set design [dict get $sized design]
    set figures [dict get $sized checked $nominal]
    return [format "# Bias at %s: VB %.2f mV, R_B %.4f MOhm, I_REF %.2f nA, V_CAS %.4f V, VB capacitor %.3f pF;\
area %.0f um^2." $nominal [expr {1e3 * [dict get $figures vb]}] \
                [expr {([dict get $design rb_top] + [dict get $design rb_cas]) * [dict get $design segment] / 1e6}] \
                [expr {1e9 * [dict get $figures iref]}] [dict get $figures vcas] \
                [expr {1e12 * [dict get $figures cap]}] [dict get $sized area total]]
}

# Place one nfet_01v8 with a multiplier and its pins labelled
proc ::avert::bias::device {name x y width length mult drain gate source body} {
    set lines [list [::avert::schematic::place sky130_fd_pr/nfet_01v8.sym $x $y 0 0 \
        "name=$name W=$width L=$length nf=1 mult=$mult model=nfet_01v8 spiceprefix=X"]]
    foreach {net dx dy} [list $drain 20 -30 $gate -20 0 $source 20 30 $body 20 0] {
        if {$net ne ""} {
            lappend lines [::avert::schematic::label [expr {$x + $dx}] [expr {$y + $dy}] $net \
                               [expr {$dx > 0}]]
        }
    }
    return $lines
}

# Draw the bias
proc ::avert::schematic::bias {params} {
    variable label_count 0
    foreach key {src_w src_l cas_w cas_l sw_w sw_l rb_w rb_l cvb_w cvb_l} {
        set $key [length trim8_bias $params $key]
    }
    foreach key {src_stack bias_m rb_top rb_cas} {
        set $key [count trim8_bias $params $key]
    }
    set cvb_m [count trim8_bias $params cvb_m 0]
    set part_l [regsub {\.?0+$} [format %.3f [expr {$src_l / $src_stack}]] ""]

    # Pick the kit symbol for the resistor width
    set widths [lrange [dict get $::avert::config::bias rb_w] 1 end]
    set model ""
    foreach kit_width $widths {
        if {abs($rb_w - $kit_width) < 1e-6} {
            set model res_xhigh_po_[string map {. p} $kit_width]
        }
    }
    if {$model eq ""} {
        error "schematic of trim8_bias: rb_w $rb_w is not a res_xhigh_po width of the kit ([join $widths {, }] um)"
    }

    # Place the ports
    set lines [ports {opin VB opin VCAS iopin VDD iopin VSS} -230]

    # Stack R_B from VDD through the V_CAS tap down to VB
    # Each segment is turned over like trim8_res, so the netlist reads top to bottom.
    set nodes [::avert::bias::string_nodes $rb_top $rb_cas VDD VCAS VB]
    for {set index 1} {$index < [llength $nodes]} {incr index} {
        set y [expr {($index - 1) * 100}]
        lappend lines [place sky130_fd_pr/$model.sym 200 $y 2 0 \
            "name=Rb$index L=$rb_l model=$model spiceprefix=X mult=1"]
        lappend lines [label 200 [expr {$y - 30}] [lindex $nodes $index-1] 1] \
            [label 200 [expr {$y + 30}] [lindex $nodes $index] 1] [label 220 $y VSS 1]
    }

    # Stack the reference source parts from VSS up to src
    for {set index 1} {$index <= $src_stack} {incr index} {
        set name [expr {$src_stack == 1 ? "Msrc" : "Msrc$index"}]
        set below [expr {$index == 1 ? "VSS" : "src[expr {$index - 1}]"}]
        set y [expr {($src_stack - $index) * 100}]
        lappend lines {*}[::avert::bias::device $name 600 $y $src_w $part_l $bias_m "" VB $below VSS]
    }
    for {set index 1} {$index < $src_stack} {incr index} {
        set y [expr {($src_stack - $index) * 100}]
        lappend lines [wire 620 [expr {$y - 30}] 620 [expr {$y - 70}] src$index]
    }

    # Place the cascode and the switch, whose drain closes the diode on VB
    lappend lines {*}[::avert::bias::device Mcas 600 -100 $cas_w $cas_l $bias_m "" VCAS "" VSS]
    lappend lines [wire 620 -70 620 -50 src] [wire 620 -50 620 -30 src] [label 620 -50 src 1]
    lappend lines {*}[::avert::bias::device Msw 600 -200 $sw_w $sw_l $bias_m VB VDD "" VSS]
    lappend lines [wire 620 -170 620 -150 cas] [wire 620 -150 620 -130 cas] [label 620 -150 cas 1]

    # Decouple VB to VSS
    if {$cvb_m > 0} {
        lappend lines {*}[::avert::bias::device Mcap 900 0 $cvb_w $cvb_l $cvb_m VSS VB VSS VSS]
    }
    return $lines
}
