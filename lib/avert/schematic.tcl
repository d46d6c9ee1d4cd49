# xschem schematic writer
package provide avert::schematic 0.1
package require avert::config

namespace eval ::avert::schematic {
    variable version "xschem version=3.4.7 file_version=1.2"
}

# Return the whole .sch text of one cell
proc ::avert::schematic::text {cell params header} {
    switch -- $cell {
        trim8_unit {set body [unit $params]}
        trim8_res {set body [resistor $params]}
        trim8_dummy {set body [dummy $params]}
        trim8_array {set body [array $params]}
        trim8_ladder {set body [ladder $params]}
        trim8_bias {
            package require avert::bias
            set body [bias $params]
        }
        trim8_decoder {
            package require avert::decoder
            set body [decoder $params]
        }
        trim8 {set body [top $params]}
        default {error "no schematic generator for cell $cell"}
    }
    return "[preamble $header][join $body \n]\n"
}

# Open the file with the version block
# Put the header on the version line. xschem reads free text inside the v block
# but reports a line ahead of it as a skipped record and drops it on save.
proc ::avert::schematic::preamble {header} {
    variable version
    if {[regexp {[\n\r{}\\]} $header]} {
        error "schematic header must be one line without braces or backslashes: '$header'"
    }
    set header [string trim $header]
    if {$header eq ""} {
        error "schematic header is empty"
    }
    return "v {$version $header\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

# Look up one length in um
proc ::avert::schematic::length {cell params key} {
    if {![dict exists $params $key]} {
        error "schematic of $cell needs parameter $key"
    }
    set value [dict get $params $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "schematic of $cell: $key must be a positive length in um, got '$value'"
    }

    # Print the shortest exact form (20 rather than 20.0)
    set value [expr {double($value)}]
    regsub {\.0$} $value {} value
    return $value
}

# Look up one whole count
proc ::avert::schematic::count {cell params key {least 1}} {
    if {![dict exists $params $key]} {
        error "schematic of $cell needs parameter $key"
    }
    set value [dict get $params $key]
    if {![string is integer -strict $value] || $value < $least} {
        error "schematic of $cell: $key must be a whole number of at least $least, got '$value'"
    }
    return [expr {int($value)}]
}

# Place one symbol
proc ::avert::schematic::place {symbol x y rotation flip attributes} {
    return "C {$symbol} $x $y $rotation $flip {$attributes}"
}

# Name the net at one pin
proc ::avert::schematic::label {x y net {flip 0}} {
    variable label_count
    incr label_count
    return [place devices/lab_pin.sym $x $y 0 $flip "name=l$label_count lab=$net"]
}

# Draw one wire
proc ::avert::schematic::wire {x1 y1 x2 y2 net} {
    return "N $x1 $y1 $x2 $y2 {lab=$net}"
}

# Place the ports in subckt order
# xschem orders the subckt ports as their pin symbols appear in the file.
proc ::avert::schematic::ports {ports y} {
    set lines {}
    set number 0
    foreach {kind net} $ports {
        incr number
        lappend lines [place devices/$kind.sym 40 $y 0 0 "name=p$number lab=$net"]
        incr y 30
    }
    return $lines
}

# Place one nfet_01v8 with its pins labelled
# Only the terminals given a net get a label, the rest are wired by the caller.
proc ::avert::schematic::nfet {name x y width length drain gate source body} {
    set lines [list [place sky130_fd_pr/nfet_01v8.sym $x $y 0 0 \
        "name=$name W=$width L=$length nf=1 mult=1 model=nfet_01v8 spiceprefix=X"]]
    if {$drain ne ""} {
        lappend lines [label [expr {$x + 20}] [expr {$y - 30}] $drain 1]
    }
    if {$gate ne ""} {
        lappend lines [label [expr {$x - 20}] $y $gate]
    }
    if {$source ne ""} {
        lappend lines [label [expr {$x + 20}] [expr {$y + 30}] $source 1]
    }
    if {$body ne ""} {
        lappend lines [label [expr {$x + 20}] $y $body 1]
    }
    return $lines
}

# Draw the unit cell
proc ::avert::schematic::unit {params} {
    variable label_count 0
    foreach key {src_w src_l cas_w cas_l sw_w sw_l} {
        set $key [length trim8_unit $params $key]
    }
    set stack [count trim8_unit $params src_stack]
    set part_l [regsub {\.?0+$} [format %.3f [expr {$src_l / $stack}]] ""]

    # Place the ports
    set lines [ports {
        ipin VB ipin VCAS ipin ON ipin ONB opin OUT opin DUMP iopin VSS
    } -230]

    # Stack the source parts from VSS up to src
    for {set index 1} {$index <= $stack} {incr index} {
        set name [expr {$stack == 1 ? "Msrc" : "Msrc$index"}]
        set below [expr {$index == 1 ? "VSS" : "src[expr {$index - 1}]"}]
        set y [expr {($stack - $index) * 100}]
        lappend lines {*}[nfet $name 400 $y $src_w $part_l "" VB $below VSS]
    }
    for {set index 1} {$index < $stack} {incr index} {
        set y [expr {($stack - $index) * 100}]
        lappend lines [wire 420 [expr {$y - 30}] 420 [expr {$y - 70}] src$index]
    }

    # Place the cascode above the source
    lappend lines {*}[nfet Mcas 400 -100 $cas_w $cas_l "" VCAS "" VSS]
    lappend lines [wire 420 -70 420 -50 src] [wire 420 -50 420 -30 src]
    lappend lines [label 420 -50 src 1]

    # Place the steering switches
    lappend lines {*}[nfet Mon 300 -200 $sw_w $sw_l OUT ON "" VSS]
    lappend lines {*}[nfet Moff 600 -200 $sw_w $sw_l DUMP ONB "" VSS]

    # Join the switch sources to the cascode drain
    lappend lines [wire 420 -130 420 -150 cas]
    lappend lines [wire 320 -150 420 -150 cas] [wire 420 -150 620 -150 cas]
    lappend lines [wire 320 -170 320 -150 cas] [wire 620 -170 620 -150 cas]
    lappend lines [label 420 -150 cas 1]
    return $lines
}

# Draw the unit resistor
proc ::avert::schematic::resistor {params} {
    variable label_count 0
    set width [length trim8_res $params res_w]
    set res_l [length trim8_res $params res_l]

    # Pick the kit symbol for the width
    set widths [lrange [dict get $::avert::config::schema res_w] 1 end]
    set suffix ""
    foreach kit_width $widths {
        if {abs($width - $kit_width) < 1e-6} {
            set suffix [string map {. p} $kit_width]
        }
    }
    if {$suffix eq ""} {
        error "schematic of trim8_res: res_w $width is not a res_xhigh_po width of the kit ([join $widths {, }] um)"
    }
    set model res_xhigh_po_$suffix

    # Place the ports
    set lines [ports {iopin A iopin B iopin VSS} -60]

    # Turn the resistor over so that the netlist reads A B VSS
    # The symbol lists its lower end M ahead of its upper end P.
    lappend lines [place sky130_fd_pr/$model.sym 200 0 2 0 \
        "name=R1 L=$res_l model=$model spiceprefix=X mult=1"]
    lappend lines [label 200 -30 A 1] [label 200 30 B 1] [label 220 0 VSS 1]
    return $lines
}

# Read the ports of a schematic text in subckt order
proc ::avert::schematic::pins_in {text} {
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^C \{devices/(ipin|opin|iopin)\.sym\} \S+ \S+ \S+ \S+ \{name=\S+ lab=([^\s\}]+)\}} $line -> kind net]} {
            lappend pins $kind $net
        }
    }
    if {![llength $pins]} {
        error "schematic has no port"
    }
    return $pins
}

# Return the ports of one cell in subckt order
# Drawing the cell resets the label count, so the count of the drawing in
# progress is put back afterwards.
proc ::avert::schematic::pins_of {cell params} {
    variable label_count
    variable pin_cache
    set key [list $cell $params]
    if {![info exists pin_cache] || ![dict exists $pin_cache $key]} {
        set saved [expr {[info exists label_count] ? $label_count : 0}]
        set pins [pins_in [text $cell $params "ports of $cell"]]
        set label_count $saved
        dict set pin_cache $key $pins
    }
    return [dict get $pin_cache $key]
}

# Split ports into the left and right sides of a symbol
proc ::avert::schematic::sides {pins} {
    set left {}
    set right {}
    foreach {kind net} $pins {
        if {$kind eq "ipin"} {
            lappend left $net
        } else {
            lappend right $net
        }
    }
    return [list $left $right]
}

# Return the .sym text of one cell
# Inputs go on the left, outputs and supplies on the right, 20 units apart,
# with the first pin of each side at y = 0. The pin boxes follow the subckt
# order, which @pinlist keeps.
proc ::avert::schematic::symbol {cell params header} {
    variable version
    set pins [pins_of $cell $params]
    lassign [sides $pins] left right
    set count [expr {max([llength $left], [llength $right], 1)}]
    set bottom [expr {20 * $count}]
    set lines [list "v {$version $header\n}" "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}"]

    # Draw the body
    lappend lines "L 4 -80 -20 80 -20 {}" "L 4 -80 $bottom 80 $bottom {}" \
        "L 4 -80 -20 -80 $bottom {}" "L 4 80 -20 80 $bottom {}"
    lappend lines "T {@symname} -80 [expr {-50}] 0 0 0.3 0.3 {}" \
        "T {@name} -80 [expr {$bottom + 10}] 0 0 0.2 0.2 {}"

    # Draw the pins in subckt order
    set index(left) 0
    set index(right) 0
    foreach {kind net} $pins {
        set side [expr {$kind eq "ipin" ? "left" : "right"}]
        set y [expr {20 * $index($side)}]
        incr index($side)
        set direction [dict get {ipin in opin out iopin inout} $kind]
        if {$side eq "left"} {
            lappend lines "L 7 -100 $y -80 $y {}" \
                "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$net dir=$direction}" \
                "T {$net} -75 [expr {$y - 6}] 0 0 0.15 0.15 {}"
        } else {
            lappend lines "L 7 80 $y 100 $y {}" \
                "B 5 97.5 [expr {$y - 2.5}] 102.5 [expr {$y + 2.5}] {name=$net dir=$direction}" \
                "T {$net} 75 [expr {$y - 6}] 0 1 0.15 0.15 {}"
        }
    }
    return "[join $lines \n]\n"
}

# Place one subcell with a net on every pin
proc ::avert::schematic::instance {cell params name x y nets} {
    set pins [pins_of $cell $params]
    if {[llength $nets] != [llength $pins] / 2} {
        error "instance $name of $cell takes [expr {[llength $pins] / 2}] nets, got [llength $nets]"
    }
    set lines [list [place $cell.sym $x $y 0 0 "name=$name"]]
    set index(left) 0
    set index(right) 0
    foreach {kind pin} $pins net $nets {
        set side [expr {$kind eq "ipin" ? "left" : "right"}]
        set pin_y [expr {$y + 20 * $index($side)}]
        incr index($side)
        if {$side eq "left"} {
            lappend lines [label [expr {$x - 100}] $pin_y $net]
        } else {
            lappend lines [label [expr {$x + 100}] $pin_y $net 1]
        }
    }
    return $lines
}

# Draw the dummy unit
# The unit's devices with every terminal on VSS, the nodes inside the stack
# included, so that LVS drops each device as a shorted dummy and no node floats.
proc ::avert::schematic::dummy {params} {
    set lines {}
    foreach line [lrange [unit $params] 7 end] {
        regsub {lab=[^\s\}]+\}} $line "lab=VSS\}" line
        lappend lines $line
    }
    return [list {*}[ports {iopin VSS} -230] {*}$lines]
}

# Draw the unit array from its plan
proc ::avert::schematic::array {params} {
    variable label_count 0
    package require avert::plan
    set fine [count trim8_array $params fine]
    set bits [count trim8_array $params bits]
    if {$bits <= $fine} {
        error "schematic of trim8_array: bits $bits must exceed fine $fine"
    }
    set plan [::avert::plan::configured $params]
    set members [::avert::plan::members $plan]

    # Place the ports
    set ports {ipin VB ipin VCAS}
    for {set weight 1} {[dict exists $members f$weight]} {set weight [expr {$weight * 2}]} {
        lappend ports ipin F$weight ipin F${weight}B
    }
    for {set segment 1} {[dict exists $members c$segment]} {incr segment} {
        lappend ports ipin C$segment ipin CB$segment
    }
    lappend ports opin FINE opin OUT iopin VDD iopin VSS
    set lines [ports $ports -400]

    # Place every slot where the plan puts it
    foreach slot [::avert::plan::instances $plan] {
        lassign $slot name cell row column role
        set x [expr {400 + 360 * $column}]
        set y [expr {200 * $row}]
        if {$cell eq "trim8_dummy"} {
            lappend lines {*}[instance trim8_dummy $params $name $x $y VSS]
            continue
        }
        lassign [::avert::plan::nets $role] on off drain
        lappend lines {*}[instance trim8_unit $params $name $x $y \
            [list VB VCAS $on $off $drain VDD VSS]]
    }
    return $lines
}

# Draw the output ladder
# R1 sits in the middle of the row so that R1 and R2 share its gradient,
# and a shorted dummy closes each end.
proc ::avert::schematic::ladder {params} {
    variable label_count 0
    set lines [ports {iopin VDD iopin FINE iopin OUT iopin VSS} -200]
    set order {XDL XR2_1 XR2_2 XR2_3 XR1 XR2_4 XR2_5 XR2_6 XR2_7 XDR}
    set nets {
        XDL {VSS VSS} XR2_1 {FINE n1} XR2_2 {n1 n2} XR2_3 {n2 n3}
        XR1 {VDD FINE} XR2_4 {n3 n4} XR2_5 {n4 n5} XR2_6 {n5 n6}
        XR2_7 {n6 OUT} XDR {VSS VSS}
    }
    set x 300
    foreach name $order {
        lappend lines {*}[instance trim8_res $params $name $x 0 [list {*}[dict get $nets $name] VSS]]
        incr x 300
    }
    return $lines
}

# Draw the whole block
proc ::avert::schematic::top {params} {
    variable label_count 0
    set inputs {}
    set bits [count trim8 $params bits]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend inputs ipin D$bit
    }
    set lines [ports [list {*}$inputs opin OUT iopin VDD iopin VSS] -400]

    # Wire each subcell's pins to the nets of the same name
    set x 400
    foreach {cell name} {trim8_decoder xdec trim8_array xarr trim8_ladder xlad trim8_bias xbias} {
        set nets {}
        foreach {kind net} [pins_of $cell $params] {
            lappend nets $net
        }
        lappend lines {*}[instance $cell $params $name $x 0 $nets]
        incr x 500
    }

    # Decouple OUT to VSS where a low-noise design asks for it
    if {[dict exists $params cout_m]} {
        package require avert::bias
        lappend lines {*}[::avert::bias::device Mcout $x 0 [length trim8 $params cout_w] \
                              [length trim8 $params cout_l] [count trim8 $params cout_m] VSS OUT VSS VSS]
    }
    return $lines
}
