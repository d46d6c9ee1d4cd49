# Thermometer decoder schematic
package provide avert::decoder 0.1
package require avert::schematic

namespace eval ::avert::decoder {
    variable supplies "VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__"

    # Pin offsets of the kit symbols
    variable pins {
        inv_1   {A {-40 0} Y {40 0}}
        nor2_1  {A {-60 -20} B {-60 20} Y {60 0}}
        nand2_1 {A {-60 -20} B {-60 20} Y {60 0}}
        a21oi_1 {A1 {-80 -40} A2 {-80 0} B1 {-80 40} Y {80 0}}
    }
}

# Read the coarse and fine bit counts
proc ::avert::decoder::widths {params} {
    set bits [::avert::schematic::count trim8_decoder $params bits]
    set fine [::avert::schematic::count trim8_decoder $params fine]
    set coarse [expr {$bits - $fine}]
    if {$coarse < 1 || $coarse > 8} {
        error "schematic of trim8_decoder: bits $bits and fine $fine leave $coarse coarse bits, and 1 to 8 can be drawn"
    }
    return [list $coarse $fine]
}

# List the ports in subckt order
proc ::avert::decoder::ports {coarse fine} {
    set ports {}
    for {set bit 0} {$bit < $coarse + $fine} {incr bit} {
        lappend ports ipin D$bit
    }
    for {set bit 0} {$bit < $fine} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend ports opin F$weight opin F${weight}B
    }
    for {set line 1} {$line < (1 << $coarse)} {incr line} {
        lappend ports opin C$line opin CB$line
    }
    lappend ports iopin VDD iopin VSS
    return $ports
}

# Place one kit cell with every pin labelled
proc ::avert::decoder::cell {kind name x y nets} {
    variable supplies
    variable pins
    set lines [list [::avert::schematic::place sky130_stdcells/$kind.sym $x $y 0 0 \
        "name=$name $supplies"]]
    foreach {pin net} $nets {
        lassign [dict get $pins $kind $pin] dx dy
        lappend lines [::avert::schematic::label [expr {$x + $dx}] [expr {$y + $dy}] \
            $net [expr {$dx > 0}]]
    }
    return $lines
}

# Pick the gate that drives CB of one line
# Line k on level j (k an odd multiple of 2^j) follows from the two lines
# 2^j either side and coarse bit j: C_k = C_above | (C_below & bit). C_0 is
# high and C_top is low, so the edge lines need only a two-input gate.
proc ::avert::decoder::gate {line level coarse fine} {
    set step [expr {1 << $level}]
    set below [expr {$line - $step}]
    set above [expr {$line + $step}]
    set bit D[expr {$fine + $level}]
    set top [expr {1 << $coarse}]
    if {$below == 0 && $above == $top} {
        return [list inv_1 A $bit]
    } elseif {$below == 0} {
        return [list nor2_1 A C$above B $bit]
    } elseif {$above == $top} {
        return [list nand2_1 A C$below B $bit]
    }
    return [list a21oi_1 A1 C$below A2 $bit B1 C$above]
}

# Draw the decoder
# Tap cells hold no devices, so the schematic leaves them to the layout.
proc ::avert::schematic::decoder {params} {
    variable label_count 0
    lassign [::avert::decoder::widths $params] coarse fine

    # Place the ports
    set lines [ports [::avert::decoder::ports $coarse $fine] 0]

    # Buffer the fine bits
    for {set bit 0} {$bit < $fine} {incr bit} {
        set weight [expr {1 << $bit}]
        set y [expr {$bit * 100}]
        lappend lines {*}[::avert::decoder::cell inv_1 xf${weight}b 400 $y \
            [list A D$bit Y F${weight}B]]
        lappend lines {*}[::avert::decoder::cell inv_1 xf$weight 600 $y \
            [list A F${weight}B Y F$weight]]
    }

    # Decode the coarse bits one level to a column
    for {set level [expr {$coarse - 1}]} {$level >= 0} {incr level -1} {
        set x [expr {1000 + ($coarse - 1 - $level) * 500}]
        set y 0
        for {set line [expr {1 << $level}]} {$line < (1 << $coarse)} {incr line [expr {2 << $level}]} {
            set inputs [lassign [::avert::decoder::gate $line $level $coarse $fine] kind]
            lappend lines {*}[::avert::decoder::cell $kind xcb$line $x $y \
                [concat $inputs Y CB$line]]
            lappend lines {*}[::avert::decoder::cell inv_1 xc$line [expr {$x + 250}] $y \
                [list A CB$line Y C$line]]
            incr y 150
        }
    }
    return $lines
}
