# trim8 linearity bench
package provide avert::linearity 0.1
package require avert::ngspice
package require avert::config
package require avert::rawfile

namespace eval ::avert::linearity {
    # Keys the bench reads from the configuration
    variable keys {block bits fine span res_w res_l bias_m rb_w rb_l rb_top rb_cas carry_sigma_lsb}

    # Widths of res_xhigh_po that the kit draws
    variable widths {0.35 0.69 1.41 2.85 5.73}

    # Sweep points of the supply ramp before the first code
    variable ramp 8

    # Input fraction of each sweep point between two plateaus
    variable edge {0.25 0.5 0.75 1.0 1.0}

    # Conductance of the holds on OUT, FINE and the decoder lines (S)
    variable hold 1e-3

    # Fallback transients: stop time and largest step (s)
    variable warm {50e-6 10e-6}
    variable cold {200e-6 10e-6}

    # Currents kept with each plateau
    variable currents {i(vdd) i(vr1) i(vrb)}

    # Bounds of the plateau checks: rail margin (V), supply current (A) and
    # decoder line error as a share of VDD
    variable margin 0.1
    variable supply_limit 1e-3
    variable line_error 0.1

    # Table of the checked plateaus
    variable table plateaus.txt

    # ngspice log lines that carry no news
    variable quiet {
        {^\s*$}
        {^Circuit: }
        {^Note: Compatibility modes selected: }
        {^option SCALE: Scale is set to }
        {^Doing analysis at TEMP = }
        {^Using (KLU|SPARSE .*) as Direct Linear Solver$}
        {^No\. of Data Rows : \d+$}
        {^binary raw file }
        {^Note: Simulation executed from \.control section}
        {^Operating point simulation skipped by 'uic',$}
        {^\s+now using transient initial conditions\.$}
    }

    # Lines of the table that follows "Initial Transient Solution"
    variable solution {
        {^\s*$}
        {^-+$}
        {^Node\s+Voltage$}
        {^----\s+-------$}
        {^\S+\s+[-+0-9.eE]+$}
    }

    # Log lines of a Newton step that ngspice recovered from, or of an
    # analysis that stopped early. The plateau checks decide whether a point
    # can be used, and a code that the sweep did not reach goes to the
    # fallback.
    variable recovered {
        {^doAnalyses: }
        {^\s*(dc|tran) simulation\(s\) aborted$}
        {^(Note|Warning): Transient op failed}
        {^Note: Starting (dynamic|true) gmin stepping$}
        {^Note: (Dynamic|True) gmin stepping completed$}
        {^Note: Starting source stepping$}
        {^Note: Source stepping completed$}
        {^Warning: (Dynamic|True) gmin stepping failed$}
        {^Warning: source stepping failed$}
        {^Note: Transient op started$}
        {^Note: Transient op finished successfully$}
        {^Warning: singular matrix:\s+check node \S+$}
        {^Error: \S+ out of range for \S+$}
        {^Error: \S+, \S+ out of range for \S+$}
        {^\s+in line \S+$}
    }

    # Figures in the order printed
    variable printed {min_step_lsb dnl_lsb inl_lsb span_v idd_ua carry_ratio carry_agree_lsb hand_span_v
        cpu_s fallback_codes plateaus_checked}
}

# Codes of the sweep in the order visited
# 0, 1, 2, 4 and 8k give the weights, 8k+7 the carries and 255 the span.
proc ::avert::linearity::codes {} {
    set codes {0 1 2 4}
    for {set k 0} {$k <= 31} {incr k} {
        if {$k >= 1} {
            lappend codes [expr {8 * $k}]
        }
        if {$k <= 30} {
            lappend codes [expr {8 * $k + 7}]
        }
    }
    lappend codes 255
    return [lsort -integer -unique $codes]
}

# Read the bench's keys of a configuration at one corner
proc ::avert::linearity::settings {path corner} {
    variable keys
    variable widths
    set values [::avert::config::read $path]

    # Check the bench's keys
    set missing {}
    foreach key $keys {
        if {![dict exists $values $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing]} {
        error "configuration $path has no [join $missing {, }], which the linearity bench needs"
    }
    set result [dict create block [dict get $values block]]
    foreach key [lrange $keys 1 end-1] {
        set value [dict get $values $key]
        if {![::avert::ngspice::number $value] || $value <= 0} {
            error "configuration $path: $key '$value' is not a positive number"
        }
        dict set result $key $value
    }
    foreach key {bits fine bias_m rb_top rb_cas} {
        if {![string is integer -strict [dict get $result $key]]} {
            error "configuration $path: $key '[dict get $result $key]' is not a whole number"
        }
    }
    if {[dict get $result bits] != 8 || [dict get $result fine] != 3} {
        error "configuration $path: the bench visits the codes of 8 bits with 3 fine bits, not\
            [dict get $result bits] with [dict get $result fine]"
    }
    foreach key {res_w rb_w} {
        set width [dict get $result $key]
        set found ""
        foreach allowed $widths {
            if {abs($width - $allowed) < 1e-9} {
                set found $allowed
            }
        }
        if {$found eq ""} {
            error "configuration $path: $key $width is not a width of res_xhigh_po ([join $widths {, }])"
        }
        dict set result $key $found
    }

    # Take the predicted carry sigma of this corner
    set sigmas [dict get $values carry_sigma_lsb]
    if {![string is list $sigmas] || [llength $sigmas] % 2} {
        error "configuration $path: carry_sigma_lsb '$sigmas' is not corner names with a value each"
    }
    if {![dict exists $sigmas $corner]} {
        error "configuration $path has no carry_sigma_lsb at corner '$corner' (it has [join [dict keys $sigmas] {, }])"
    }
    set sigma [dict get $sigmas $corner]
    if {![::avert::ngspice::number $sigma] || $sigma <= 0} {
        error "configuration $path: carry_sigma_lsb at $corner '$sigma' is not a positive number"
    }
    dict set result carry_sigma_lsb $sigma
    return $result
}

# Kit subcircuit of a res_xhigh_po width
proc ::avert::linearity::resistor {width} {
    return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $width]]
}

# Start-up lines for ngspice
# The HSPICE mode of ngspice 45 runs a cold operating point at every point
# of a DC sweep, so the bench selects the Spectre mode instead. It prunes the
# kit's model bins just as the HSPICE mode does and gave the same operating
# point to the last digit, and it lets each sweep point start from the last.
proc ::avert::linearity::init {} {
    set lines [string map {ngbehavior=hsa ngbehavior=spe} $::avert::ngspice::init]
    if {![string match *ngbehavior=spe* $lines]} {
        error "the ngspice start-up lines no longer select the HSPICE mode: $lines"
    }
    return $lines
}

# Labels of a schematic, in the order drawn
proc ::avert::linearity::labels {path} {
    if {[catch {open $path r} channel]} {
        error "no schematic $path, which names the nets that the bench probes"
    }
    set text [read $channel]
    close $channel
    set result {}
    foreach {match name} [regexp -all -inline {\mlab=([^\s\}]+)} $text] {
        if {$name ni $result} {
            lappend result $name
        }
    }
    return $result
}

# Sort the labels of the top schematic into probes and decoder lines
# Returns a dict with probes (VB VCAS FINE) and lines, each in drawn order.
proc ::avert::linearity::nets {path fine coarse} {
    set probes {}
    set lines {}
    foreach name [labels $path] {
        if {[regexp {^(D\d+|OUT|VDD|VSS)$} $name]} {
            continue
        } elseif {$name in {VB VCAS FINE}} {
            lappend probes $name
        } elseif {[regexp {^(F\d+B?|CB?\d+)$} $name]} {
            lappend lines $name
        } else {
            error "$path labels the net $name, which the linearity bench does not know"
        }
    }

    # Require every line of the decoder
    set expected {}
    for {set bit 0} {$bit < $fine} {incr bit} {
        lappend expected F[expr {1 << $bit}] F[expr {1 << $bit}]B
    }
    for {set line 1} {$line < (1 << $coarse)} {incr line} {
        lappend expected C$line CB$line
    }
    foreach name [concat {VB VCAS FINE} $expected] {
        if {$name ni [concat $probes $lines]} {
            error "$path does not label the net $name, which the linearity bench probes"
        }
    }
    foreach name $lines {
        if {$name ni $expected} {
            error "$path labels the decoder line $name, which $fine fine and $coarse coarse bits do not have"
        }
    }
    return [dict create probes $probes lines $lines]
}

# Level (0 or 1) of a decoder line at a code
proc ::avert::linearity::level {line code fine} {
    if {[regexp {^F(\d+)(B?)$} $line -> weight bar]} {
        set bit [expr {round(log($weight) / log(2))}]
        set value [expr {($code >> $bit) & 1}]
    } elseif {[regexp {^C(B?)(\d+)$} $line -> bar index]} {
        set value [expr {($code >> $fine) >= $index}]
    } else {
        error "no level for the line $line"
    }
    return [expr {$bar eq "B" ? 1 - $value : $value}]
}

# Units on FINE at a code
# Every fine unit and every coarse unit draws its current through R1.
proc ::avert::linearity::fine_units {code fine} {
    return [expr {($code & ((1 << $fine) - 1)) + ($code >> $fine)}]
}

# Ports and nets of the block's subcircuit in a netlist
proc ::avert::linearity::subckt {path block} {
    if {[catch {open $path r} channel]} {
        error "no netlist $path"
    }
    set text [read $channel]
    close $channel

    # Join continuation lines
    regsub -all {\n\+} $text " " text
    set ports ""
    set nets [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $block]} {
                set inside 1
                set ports [lmap word [lrange $words 2 end] {
                    if {[string match *=* $word]} continue
                    set word
                }]
                foreach port $ports {
                    dict set nets $port 1
                }
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return [dict create ports $ports nets $nets]
        }
        foreach word [lrange $words 1 end] {
            if {![string match *=* $word]} {
                dict set nets $word 1
            }
        }
    }
    error "$path has no complete subcircuit $block"
}

# Instance line of the block, its ports wired by name
proc ::avert::linearity::instance {ports} {
    set nodes {}
    foreach port $ports {
        if {[regexp {^d(\d+)$} $port -> bit]} {
            lappend nodes d$bit
        } elseif {$port in {out vdd}} {
            lappend nodes $port
        } elseif {$port eq "vss"} {
            lappend nodes 0
        } else {
            error "the block's subcircuit has the port $port, which the linearity bench can't drive"
        }
    }
    foreach port {d0 d1 d2 d3 d4 d5 d6 d7 out vdd vss} {
        if {$port ni $ports} {
            error "the block's subcircuit has no port [string toupper $port]"
        }
    }
    return $nodes
}

# Piecewise-linear function of the sweep, flat around each point
# A run of equal values becomes one flat piece from its first point to its
# last, which gives the same function with fewer pairs.
proc ::avert::linearity::pwl {values} {
    set pairs {}
    set count [llength $values]
    for {set x 0} {$x < $count} {incr x} {
        set value [lindex $values $x]
        if {$x > 0 && $x < $count - 1 && [lindex $values $x-1] == $value && [lindex $values $x+1] == $value} {
            continue
        }
        lappend pairs [expr {$x - 0.125}] $value [expr {$x + 0.125}] $value
    }
    return "pwl(v(sweep), [join $pairs {, }])"
}

# Sweep points from a start to each code in turn
# A point is {mark old new fraction hold supply}: mark is the code of a
# plateau, -1 between plateaus and -2 at a start from a nodeset.
proc ::avert::linearity::points {codes start} {
    variable ramp
    variable edge
    set points {}
    if {$start eq ""} {
        set previous [lindex $codes 0]
        for {set step 1} {$step <= $ramp} {incr step} {
            lappend points [list -1 $previous $previous 1.0 1 [expr {double($step) / $ramp}]]
        }
        lappend points [list $previous $previous $previous 1.0 0 1.0]
        set codes [lrange $codes 1 end]
    } else {
        set previous $start
        lappend points [list -2 $previous $previous 1.0 0 1.0]
    }
    foreach code $codes {
        foreach fraction $edge {
            lappend points [list -1 $previous $code $fraction 1 1.0]
        }
        lappend points [list $code $code $code 1.0 0 1.0]
        set previous $code
    }
    return $points
}

# Common lines of both decks: title, model header, netlist and options
proc ::avert::linearity::preamble {title header netlist options} {
    return [list "* $title" ".include $header" ".include $netlist" "" \
        "* Tighten reltol and vntol because the DNL comes from differences of" \
        "* plateau voltages near 1.5 V, and the default reltol of 1e-3 lets each" \
        "* of them stop up to 1.5 mV (0.6 LSB) short. At 1e-6 the bound is 1.8 uV" \
        "* (0.0008 LSB), and abstol of 1e-14 A stands for 13 nV across the" \
        "* 941 kOhm output." \
        ".option reltol=1e-6 vntol=1e-8 abstol=1e-14 klu $options" ""]
}

# Lone resistors of R1 and of one R_B segment, 0.1 V across each
proc ::avert::linearity::lone_resistors {settings} {
    return [list "Vr1top r1top 0 {vdd}" "Vr1 r1bottom 0 {vdd-0.1}" \
        "Xr1 r1top r1bottom 0 [resistor [dict get $settings res_w]] L=[dict get $settings res_l]" \
        "Vrbtop rbtop 0 {vdd}" "Vrb rbbottom 0 {vdd-0.1}" \
        "Xrb rbtop rbbottom 0 [resistor [dict get $settings rb_w]] L=[dict get $settings rb_l]"]
}

# Write the sweep deck
# A start is a dict with code and values of an accepted plateau, whose node
# voltages become nodesets of the first point; without one the supply ramps.
proc ::avert::linearity::sweep_deck {header netlist settings ports lines codes start} {
    variable hold
    set fine [dict get $settings fine]
    set points [points $codes [expr {$start eq "" ? "" : [dict get $start code]}]]
    foreach column {mark old new fraction held supply} {
        set $column {}
    }
    foreach point $points {
        foreach column {mark old new fraction held supply} value $point {
            lappend $column $value
        }
    }
    set deck [preamble "trim8 linearity: [llength $codes] codes by continuation" $header $netlist "bypass=1"]
    lappend deck "* Supply, sweep position and plateau marks" \
        "Vsweep sweep 0 0" \
        "Bsupply supply 0 V={vdd}*[pwl $supply]" \
        "Vdd supply vdd 0" \
        "Bmark mark 0 V=[pwl $mark]" "" \
        "* Inputs move from the old code to the new one with the fraction"
    for {set bit 0} {$bit < 8} {incr bit} {
        set levels [lmap from $old to $new share $fraction {
            set a [expr {($from >> $bit) & 1}]
            expr {$a + ((($to >> $bit) & 1) - $a) * $share}
        }]
        lappend deck "Bd$bit d$bit 0 V=v(vdd)*[pwl $levels]"
    }
    lappend deck "" "XDUT [instance $ports] [dict get $settings block]" ""

    # Holds
    set lsb [expr {[dict get $settings span] / 255.0}]
    set conductance [pwl [lmap on $held {expr {$on * $hold}}]]
    set target [pwl [lmap from $old to $new share $fraction {expr {$from + ($to - $from) * $share}}]]
    set units [pwl [lmap from $old to $new share $fraction {
        set a [fine_units $from $fine]
        expr {$a + ([fine_units $to $fine] - $a) * $share}
    }]]
    lappend deck "* Hold OUT, FINE and every decoder line while the inputs change, and" \
        "* release them on each plateau, so the plateaus carry no trace of them." \
        "* A line that rises reaches its rail by the middle of the change and one" \
        "* that falls leaves it only then, so each unit switch turns on before its" \
        "* partner turns off and the cascode stays in saturation. Switching both" \
        "* halves at once drove Newton into gmin stepping at one code change in" \
        "* two for some mismatch samples." \
        "Bout out 0 I=$conductance*(v(out)-v(vdd)+$lsb*$target)" \
        "Bfine xdut.fine 0 I=$conductance*(v(xdut.fine)-v(vdd)+$lsb*$units)"
    foreach line $lines {
        set node xdut.[string tolower $line]
        set levels [lmap from $old to $new share $fraction {
            set a [level $line $from $fine]
            set b [level $line $to $fine]
            expr {$a + ($b - $a) * ($b > $a ? min(1.0, 2 * $share) : max(0.0, 2 * $share - 1))}
        }]
        lappend deck "Bl[string tolower $line] $node 0 I=$conductance*(v($node)-v(vdd)*[pwl $levels])"
    }
    lappend deck "" {*}[lone_resistors $settings]

    if {$start ne ""} {
        lappend deck "" {*}[state_lines .nodeset $start]
    }
    lappend deck "" {*}[control "dc vsweep 0 [expr {[llength $points] - 1}] 1"]
    return "[join $deck \n]\n"
}

# Lines that set every node of an accepted plateau, by .ic or .nodeset
# Device-internal nodes of the kit's models (m.NAME#body and the like) are
# solved from their neighbours, so only the netlist's own nodes are set.
proc ::avert::linearity::state_lines {command start} {
    set lines [list "* Last accepted plateau, code [dict get $start code]"]
    dict for {name value} [dict get $start values] {
        if {[string match xdut.* $name] || $name eq "out"} {
            lappend lines "$command v($name)=$value"
        }
    }
    return $lines
}

# Control block: one analysis and a binary rawfile of every vector
proc ::avert::linearity::control {analysis} {
    return [list .control $analysis "set filetype=binary" "write run.raw" .endc .end]
}

# Write a fallback transient from an accepted plateau (or cold) to a code
proc ::avert::linearity::transient_deck {header netlist settings ports start code} {
    variable warm
    variable cold
    if {$start eq ""} {
        lassign $cold stop largest
        set from $code
        set supply "Vsupply supply 0 pwl(0 0 10u {vdd})"
        set title "trim8 linearity fallback: code $code from a supply ramp"
    } else {
        lassign $warm stop largest
        set from [dict get $start code]
        set supply "Vsupply supply 0 {vdd}"
        set title "trim8 linearity fallback: code $from to code $code"
    }
    set deck [preamble $title $header $netlist "method=gear maxord=1 trtol=1000"]
    lappend deck "* Backward Euler with a loose truncation bound, read at the end only" \
        $supply "Vdd supply vdd 0"
    for {set bit 0} {$bit < 8} {incr bit} {
        set a [expr {($from >> $bit) & 1}]
        set b [expr {($code >> $bit) & 1}]
        lappend deck "Vd$bit d$bit 0 pwl(0 {vdd*$a} 20n {vdd*$b})"
    }
    lappend deck "" "XDUT [instance $ports] [dict get $settings block]" "" {*}[lone_resistors $settings]
    set options ""
    if {$start eq ""} {
        set options " uic"
    } else {
        lappend deck "" {*}[state_lines .ic $start]
    }
    lappend deck "" {*}[control "tran 100n $stop 0 $largest$options"]
    return "[join $deck \n]\n"
}

# Sort an ngspice log: fail on a line that is not known, count recoveries
proc ::avert::linearity::log_lines {path} {
    variable quiet
    variable recovered
    variable solution
    if {[catch {open $path r} channel]} {
        error "ngspice left no log $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set count 0
    set table 0
    foreach line $lines {
        if {$line eq "Initial Transient Solution"} {
            set table 1
        } elseif {$table && [matches $solution $line]} {
            continue
        } elseif {[matches $quiet $line]} {
            set table 0
        } elseif {[matches $recovered $line]} {
            set table 0
            incr count
        } else {
            error "ngspice reported '[string trim $line]', which the bench does not know (see $path)"
        }
    }
    return $count
}

# Whether a line matches any of the patterns
proc ::avert::linearity::matches {patterns line} {
    foreach pattern $patterns {
        if {[regexp -- $pattern $line]} {
            return 1
        }
    }
    return 0
}

# Values of one point of a rawfile: the block's node voltages and the kept
# currents
proc ::avert::linearity::point_values {raw point} {
    set row [::avert::rawfile::row $raw $point]
    set values [dict create]
    foreach {index name} [dict get $raw kept] {
        dict set values $name [lindex $row $index]
    }
    return $values
}

# Columns of a rawfile that a plateau keeps, as index and name
proc ::avert::linearity::kept {raw} {
    variable currents
    set result {}
    set index 0
    foreach name [dict get $raw names] type [dict get $raw types] {
        if {($type eq "voltage" && [block_node $name]) || $name in $currents} {
            lappend result $index $name
        }
        incr index
    }
    return $result
}

# Whether a node belongs to the block: its ports and everything inside it
proc ::avert::linearity::block_node {name} {
    return [expr {[string match xdut.* $name] || [string match m.xdut.* $name]
        || [regexp {^(d\d+|out|vdd)$} $name]}]
}

# Check one plateau
# Returns "" for a plateau that may be used, or what is wrong with it.
proc ::avert::linearity::check {code values lines fine} {
    variable margin
    variable supply_limit
    variable line_error
    variable currents

    # Require the probed nets, the kept currents and numbers
    foreach name [concat out vdd xdut.vb xdut.vcas xdut.fine $currents \
                      [lmap line $lines {string cat xdut. [string tolower $line]}]] {
        if {![dict exists $values $name]} {
            return "code $code has no value for $name"
        }
    }
    set voltages [dict filter $values script {name value} {expr {![string match i(* $name]}}]
    if {[catch {lsort -real [dict values $values]} sorted]} {
        dict for {name value} $values {
            if {![::avert::ngspice::number $value]} {
                return "code $code: $name is '$value', not a number"
            }
        }
        return "code $code: the values can't be sorted as numbers ($sorted)"
    }
    if {![::avert::ngspice::number [lindex $sorted 0]] || ![::avert::ngspice::number [lindex $sorted end]]} {
        return "code $code: a value is '[lindex $sorted 0]' or '[lindex $sorted end]', not a number"
    }

    # Every node within the rails, the worst named
    set vdd [dict get $values vdd]
    set low [expr {-$margin}]
    set high [expr {$vdd + $margin}]
    set sorted [lsort -real [dict values $voltages]]
    if {[lindex $sorted 0] < $low || [lindex $sorted end] > $high} {
        set worst ""
        set excess 0.0
        dict for {name value} $voltages {
            set beyond [expr {max($low - $value, $value - $high)}]
            if {$beyond > $excess} {
                set excess $beyond
                set worst $name
            }
        }
        return [format "code %d: node %s at %.6g V, outside %.3g V to %.4g V" $code $worst \
            [dict get $values $worst] $low $high]
    }

    # Supply current drawn from VDD
    set supply [dict get $values i(vdd)]
    if {$supply <= 0 || $supply >= $supply_limit} {
        return [format "code %d: the supply current is %.6g A, outside 0 to %g A" $code $supply $supply_limit]
    }

    # Decoder lines at the rails of the code, the worst named
    set worst ""
    set excess 0.0
    foreach line $lines {
        set value [dict get $values xdut.[string tolower $line]]
        set error [expr {abs($value - [level $line $code $fine] * $vdd) - $line_error * $vdd}]
        if {$error > $excess} {
            set excess $error
            set worst $line
        }
    }
    if {$worst ne ""} {
        return [format "code %d: decoder line %s at %.6g V, more than %g %% of VDD from the %s rail" \
            $code $worst [dict get $values xdut.[string tolower $worst]] [expr {100 * $line_error}] \
            [expr {[level $worst $code $fine] ? "VDD" : "VSS"}]]
    }
    return ""
}

# Run one ngspice deck in a folder of its own
# Returns a dict of cpu, recoveries and raw (or "" when none was written).
proc ::avert::linearity::simulate {folder text} {
    file delete -force -- $folder
    file mkdir $folder
    foreach {name content} [list .spiceinit [init] run.sp $text] {
        set channel [open [file join $folder $name] w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $content
        close $channel
    }
    set results [::avert::ngspice::run_all [list $folder] 1 ::avert::linearity::quiet]
    set result [dict get $results $folder]
    if {[dict get $result status] ne "ok"} {
        # Name the aborted analysis, which ngspice 45 follows with lines of no use
        set message [dict get $result message]
        if {![catch {open [file join $folder run.log] r} channel]} {
            set aborted [lsearch -inline -regexp [split [read $channel] \n] {^\s*\S+ simulation\(s\) aborted$}]
            close $channel
            if {$aborted ne ""} {
                set message "ngspice failed: [string trim $aborted]"
            }
        }
        error "$message (see [file join $folder run.log])"
    }
    set recoveries [log_lines [file join $folder run.log]]
    set raw ""
    if {[file exists [file join $folder run.raw]]} {
        set raw [::avert::rawfile::read [file join $folder run.raw]]
        dict set raw kept [kept $raw]
    }
    return [dict create cpu [dict get $result cpu] recoveries $recoveries raw $raw]
}

proc ::avert::linearity::quiet {args} {}

# Solve every code, by the sweep and where it fails by a transient
# Returns a dict with plateaus (code to method and values), cpu, fallbacks,
# checked and recoveries.
proc ::avert::linearity::solve {folder header netlist settings ports lines {visit ""}} {
    variable cold
    variable warm
    set fine [dict get $settings fine]
    set remaining [expr {$visit eq "" ? [codes] : $visit}]
    set accepted [dict create]
    set start ""
    set cpu 0.0
    set fallbacks 0
    set checked 0
    set recoveries 0
    set runs 0
    while {[llength $remaining]} {
        incr runs
        set run [simulate [file join $folder sweep$runs] \
            [sweep_deck $header $netlist $settings $ports $lines $remaining $start]]
        set cpu [expr {$cpu + [dict get $run cpu]}]
        incr recoveries [dict get $run recoveries]
        set raw [dict get $run raw]

        # Collect the plateaus in the order reached
        set found [dict create]
        set problem ""
        if {$raw eq ""} {
            set problem "the sweep wrote no rawfile"
        } else {
            set mark [::avert::rawfile::index $raw mark]
            if {$mark < 0} {
                error "the sweep's rawfile has no mark vector"
            }
            for {set point 0} {$point < [dict get $raw points]} {incr point} {
                set code [expr {round([::avert::rawfile::value $raw $point $mark])}]
                if {$code == -2} {
                    incr checked
                    set problem [check [dict get $start code] [point_values $raw $point] $lines $fine]
                    if {$problem ne ""} {
                        break
                    }
                } elseif {$code >= 0} {
                    dict set found $code $point
                }
            }
        }

        # Accept plateaus up to the first that fails
        set refused ""
        foreach code $remaining {
            if {$problem eq "" && [dict exists $found $code]} {
                incr checked
                set values [point_values $raw [dict get $found $code]]
                set problem [check $code $values $lines $fine]
                if {$problem eq ""} {
                    dict set accepted $code [dict create method sweep values $values]
                    set start [dict create code $code values $values]
                    continue
                }
            } elseif {$problem eq ""} {
                set problem "the sweep did not reach code $code"
            }
            set refused $code
            break
        }
        file delete -- [file join $folder sweep$runs run.raw]
        if {$refused eq ""} {
            break
        }

        # Solve the refused code alone
        puts stderr "linearity: the sweep refused code $refused ($problem); solving it by a transient"
        incr fallbacks
        set run [simulate [file join $folder fallback$fallbacks] \
            [transient_deck $header $netlist $settings $ports $start $refused]]
        set cpu [expr {$cpu + [dict get $run cpu]}]
        incr recoveries [dict get $run recoveries]
        set raw [dict get $run raw]
        if {$raw eq ""} {
            error "code $refused: the fallback transient wrote no rawfile, and no method is left (the sweep: $problem)"
        }
        set last [expr {[dict get $raw points] - 1}]
        set stop [lindex [set [expr {$start eq "" ? "cold" : "warm"}]] 0]
        set column [::avert::rawfile::index $raw time]
        if {$column < 0 || $last < 0} {
            error "code $refused: the fallback transient's rawfile holds no time point, and no method is left"
        }
        set time [::avert::rawfile::value $raw $last $column]
        if {abs($time - $stop) > 1e-3 * $stop} {
            error [format "code %d: the fallback transient stopped at %g s of %g s, and no method is left" \
                $refused $time $stop]
        }
        incr checked
        set values [point_values $raw $last]
        set again [check $refused $values $lines $fine]
        if {$again ne ""} {
            error "$again; the fallback transient failed it too, and no method is left"
        }
        file delete -- [file join $folder fallback$fallbacks run.raw]
        dict set accepted $refused [dict create method transient values $values]
        set start [dict create code $refused values $values]
        set remaining [lrange $remaining [expr {[lsearch -exact $remaining $refused] + 1}] end]
    }
    return [dict create plateaus $accepted cpu $cpu fallbacks $fallbacks checked $checked recoveries $recoveries]
}

# Write the table of accepted plateaus
# The nodes inside the kit's device models (m.NAME#body and the like) are
# checked on every plateau but not kept, which makes the table a sixth as
# large.
proc ::avert::linearity::write_table {path plateaus {title "trim8 linearity plateaus, written by benches/linearity.tcl"}} {
    set columns {}
    dict for {code plateau} $plateaus {
        set names [lsort [lsearch -all -inline -not -glob [dict keys [dict get $plateau values]] m.*]]
        if {![llength $columns]} {
            set columns $names
        } elseif {$names ne $columns} {
            error "the plateau of code $code has other nodes than the first"
        }
    }
    set lines [list "# $title" "code method [join $columns]"]
    foreach code [lsort -integer [dict keys $plateaus]] {
        set plateau [dict get $plateaus $code]
        set row [list $code [dict get $plateau method]]
        foreach column $columns {
            set value [dict get $plateau values $column]
            if {[::avert::ngspice::number $value]} {
                set value [format %.12g $value]
            }
            lappend row $value
        }
        lappend lines [join $row]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read a table of plateaus, as written by write_table
proc ::avert::linearity::read_table {path} {
    if {[catch {open $path r} channel]} {
        error "no table $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [lsearch -all -inline -not -regexp $lines {^#}]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $header 0 1] ne {code method}} {
        error "$path has the columns '[lrange $header 0 1]', expected 'code method'"
    }
    set columns [lrange $header 2 end]
    set plateaus [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            error "$path:$number: [llength $words] values for [llength $header] columns"
        }
        set words [lassign $words code method]
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "$path:$number: '$code' is not a code"
        }
        if {$method ni {sweep transient}} {
            error "$path:$number: '$method' is not a method (sweep or transient)"
        }
        if {[dict exists $plateaus $code]} {
            error "$path:$number: code $code appears twice"
        }
        set values [dict create]
        foreach column $columns word $words {
            dict set values $column $word
        }
        dict set plateaus $code [dict create method $method values $values]
    }
    return $plateaus
}

# Check recorded plateaus and require every code
proc ::avert::linearity::recheck {plateaus lines fine} {
    set missing {}
    foreach code [codes] {
        if {![dict exists $plateaus $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing]} {
        error "no plateau for code [join $missing {, }]"
    }
    set checked 0
    foreach code [codes] {
        set problem [check $code [dict get $plateaus $code values] $lines $fine]
        incr checked
        if {$problem ne ""} {
            error $problem
        }
    }
    return $checked
}

# Figures of the table's plateaus, by the names that figures uses
proc ::avert::linearity::plateau_points {plateaus} {
    set result [dict create]
    dict for {code plateau} $plateaus {
        set values [dict get $plateau values]
        foreach name {i(vr1) i(vrb)} {
            if {[dict get $values $name] <= 0} {
                error "a lone resistor carries no current at code $code"
            }
        }
        dict set result $code [dict create out [dict get $values out] vdd [dict get $values vdd] \
            vb [dict get $values xdut.vb] vcas [dict get $values xdut.vcas] fine [dict get $values xdut.fine] \
            idd [dict get $values i(vdd)] r1 [expr {0.1 / [dict get $values i(vr1)]}] \
            rb [expr {0.1 / [dict get $values i(vrb)]}]]
    }
    return $result
}

# Unit weights from the plateau voltages of OUT
# Returns the fine bit weights f1, f2, f4 and the 31 coarse weights (V).
proc ::avert::linearity::weights {out} {
    set v0 [dict get $out 0]
    set fine [list [expr {$v0 - [dict get $out 1]}] [expr {$v0 - [dict get $out 2]}] \
        [expr {$v0 - [dict get $out 4]}]]
    set coarse {}
    for {set k 1} {$k <= 31} {incr k} {
        lappend coarse [expr {[dict get $out [expr {8 * ($k - 1)}]] - [dict get $out [expr {8 * $k}]]}]
    }
    return [list $fine $coarse]
}

# Build all 256 outputs from the weights
proc ::avert::linearity::transfer {v0 fine coarse} {
    if {[llength $fine] != 3 || [llength $coarse] != 31} {
        error "expected 3 fine and 31 coarse weights, got [llength $fine] and [llength $coarse]"
    }
    set result {}
    for {set code 0} {$code < 256} {incr code} {
        set value $v0
        foreach bit {0 1 2} {
            if {$code >> $bit & 1} {
                set value [expr {$value - [lindex $fine $bit]}]
            }
        }
        set level [expr {$code >> 3}]
        for {set k 0} {$k < $level} {incr k} {
            set value [expr {$value - [lindex $coarse $k]}]
        }
        lappend result $value
    }
    return $result
}

# DNL, INL and the smallest step of a falling transfer
# Steps are counted down the transfer, in the LSB of the end points, and the
# INL is taken against the line through both end points.
proc ::avert::linearity::measures {outputs} {
    set count [llength $outputs]
    if {$count < 2} {
        error "a transfer needs at least two codes"
    }
    set first [lindex $outputs 0]
    set last [lindex $outputs end]
    set lsb [expr {($first - $last) / ($count - 1)}]
    if {$lsb <= 0} {
        error "the output does not fall from the first code to the last, so there is no LSB"
    }
    set least Inf
    set dnl 0.0
    set inl 0.0
    for {set code 0} {$code < $count} {incr code} {
        set value [lindex $outputs $code]
        set deviation [expr {abs(($first - $value) / $lsb - $code)}]
        if {$deviation > $inl} {
            set inl $deviation
        }
        if {$code == $count - 1} {
            break
        }
        set step [expr {($value - [lindex $outputs $code+1]) / $lsb}]
        if {$step < $least} {
            set least $step
        }
        if {abs($step - 1) > $dnl} {
            set dnl [expr {abs($step - 1)}]
        }
    }
    return [dict create lsb $lsb min_step_lsb $least dnl_lsb $dnl inl_lsb $inl]
}

# Figures of one run from its plateaus
proc ::avert::linearity::figures {plateaus settings} {
    set out [dict create]
    dict for {code values} $plateaus {
        dict set out $code [dict get $values out]
    }
    lassign [weights $out] fine coarse
    set outputs [transfer [dict get $out 0] $fine $coarse]
    set result [measures $outputs]
    set lsb [dict get $result lsb]

    # Span, supply and the mid-code carry in the run's own LSB
    set span [expr {[dict get $out 0] - [dict get $out 255]}]
    if {$span <= 0} {
        error "OUT does not fall from code 0 to code 255 ($span V)"
    }
    dict set result span_v $span
    dict set result idd_ua [expr {[dict get $plateaus 255 idd] * 1e6}]
    set carry [expr {([dict get $out 127] - [dict get $out 128]) / ($span / 255.0)}]
    dict set result carry_ratio [expr {($carry - 1) / [dict get $settings carry_sigma_lsb]}]

    # Transistor-level carries against the behavioural ones
    set agree 0.0
    for {set k 0} {$k <= 30} {incr k} {
        set below [expr {8 * $k + 7}]
        set above [expr {8 * $k + 8}]
        set measured [expr {[dict get $out $below] - [dict get $out $above]}]
        set built [expr {[lindex $outputs $below] - [lindex $outputs $above]}]
        set difference [expr {abs($measured - $built) / $lsb}]
        if {$difference > $agree} {
            set agree $difference
        }
    }
    dict set result carry_agree_lsb $agree

    # Hand span from the run's own bias point and lone resistors
    set point [dict get $plateaus 255]
    set segments [expr {[dict get $settings rb_top] + [dict get $settings rb_cas]}]
    set unit [expr {([dict get $point vdd] - [dict get $point vb]) \
        / ($segments * [dict get $point rb] * [dict get $settings bias_m])}]
    dict set result i_unit $unit
    dict set result r1 [dict get $point r1]
    dict set result hand_span_v [expr {255 * $unit * [dict get $point r1]}]
    return $result
}

# Printed lines of the figures, 'name = number', in the order of names
proc ::avert::linearity::report {figures {names ""}} {
    variable printed
    if {$names eq ""} {
        set names $printed
    }
    set lines {}
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend lines "$name = [format %.6g [dict get $figures $name]]"
        }
    }
    return [join $lines \n]
}

# Require every net that the bench probes in the block of a netlist
# Returns the block's ports.
proc ::avert::linearity::require_nets {netlist block nets schematic} {
    set subckt [subckt $netlist $block]
    foreach name [concat [dict get $nets probes] [dict get $nets lines]] {
        if {![dict exists [dict get $subckt nets] [string tolower $name]]} {
            error "the netlist $netlist has no net $name in $block, which the bench probes\
                (labelled in $schematic)"
        }
    }
    return [dict get $subckt ports]
}

# CPU time of this process so far (s), from /proc
proc ::avert::linearity::own_cpu {} {
    if {[catch {open /proc/self/stat r} channel]} {
        error "can't read the bench's own CPU time: $channel"
    }
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+2 end]]
    return [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]
}

# Read an environment variable that signoff sets
proc ::avert::linearity::told {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; signoff sets it for each run"
    }
    return $::env($name)
}

# Read a bench's options over their defaults
# known is a dict of option and default; a bad option returns "" after a
# message that names the bench.
proc ::avert::linearity::options {bench arguments known} {
    set given $known
    if {[llength $arguments] % 2} {
        puts stderr "$bench: option '[lindex $arguments end]' has no value"
        return ""
    }
    foreach {option value} $arguments {
        if {![dict exists $known $option]} {
            puts stderr "$bench: unknown option '$option' (known: [join [dict keys $known] {, }])"
            return ""
        }
        dict set given $option $value
    }
    return $given
}

# Settings of a configuration at a corner, and the nets that its schematic labels
# Returns a dict of settings, block, fine, schematic, nets and lines.
proc ::avert::linearity::block {root config corner} {
    set settings [settings $config $corner]
    set block [dict get $settings block]
    set fine [dict get $settings fine]
    set schematic [file join $root xschem $block $block.sch]
    set nets [nets $schematic $fine [expr {[dict get $settings bits] - $fine}]]
    return [dict create settings $settings block $block fine $fine schematic $schematic nets $nets \
                lines [dict get $nets lines]]
}

# Run the bench and print its figures
# -read FOLDER checks an earlier run's table and simulates nothing.
proc ::avert::linearity::main {root arguments} {
    variable table
    set given [options linearity $arguments [list -config [file join $root cfg trim8.tcl] -read "" -corner ""]]
    if {$given eq ""} {
        return 2
    }
    set folder [dict get $given -read]
    set corner [dict get $given -corner]

    try {
        if {$corner eq ""} {
            set corner [told SIGNOFF_CORNER]
        }
        set setup [block $root [dict get $given -config] $corner]
        dict with setup {}
        set extra [dict create]
        if {$folder eq ""} {
            set folder [file normalize [told SIGNOFF_DIR]]
            set header [file normalize [told SIGNOFF_HEADER]]
            set netlist [file normalize [told SIGNOFF_NETLIST]]

            set ports [require_nets $netlist $block $nets $schematic]
            set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
            puts stderr "linearity: $corner[expr {$seed eq "" ? "" : " seed $seed"}], sweeping\
                [llength [codes]] codes in $folder"
            set solved [solve $folder $header $netlist $settings $ports $lines]
            set plateaus [dict get $solved plateaus]
            write_table [file join $folder $table] $plateaus
            puts stderr [format "linearity: %d plateaus checked, %d codes by the fallback, %d recovered\
                Newton failures, ngspice took %.2f s of CPU" [dict get $solved checked] \
                [dict get $solved fallbacks] [dict get $solved recoveries] [dict get $solved cpu]]
            dict set extra cpu_s [expr {[dict get $solved cpu] + [own_cpu]}]
            dict set extra fallback_codes [dict get $solved fallbacks]
            dict set extra plateaus_checked [dict get $solved checked]
        } else {
            set plateaus [read_table [file join $folder $table]]
        }
        if {![dict exists $extra plateaus_checked]} {
            dict set extra plateaus_checked [recheck $plateaus $lines $fine]
        }
        set figures [dict merge [figures [plateau_points $plateaus] $settings] $extra]
    } on error {message} {
        puts stderr "linearity: $message"
        return 1
    }
    puts [report $figures]
    return 0
}
