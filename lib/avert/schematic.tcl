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
proc ::avert::schematic::count {cell params key} {
    if {![dict exists $params $key]} {
        error "schematic of $cell needs parameter $key"
    }
    set value [dict get $params $key]
    if {![string is integer -strict $value] || $value < 1} {
        error "schematic of $cell: $key must be a whole number of at least 1, got '$value'"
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
