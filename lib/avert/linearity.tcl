# trim8 linearity bench
package provide avert::linearity 0.1
package require avert::ngspice
package require avert::config

namespace eval ::avert::linearity {
    # Keys the bench reads from the configuration
    variable keys {span res_w res_l bias_m rb_w rb_l rb_top rb_cas carry_sigma_lsb}

    # Widths of res_xhigh_po that the kit draws
    variable widths {0.35 0.69 1.41 2.85 5.73}

    # Sweep points between two plateaus, each a hold conductance (S) and the
    # code on the inputs
    variable schedule {{1e-3 new}}

    # Sweep units over which the supply ramps up before code 0, and the hold
    # conductance during the ramp (S)
    variable ramp 8
    variable plateau_hold 0
    variable holdfine 1
    variable ramp_hold 1e-3

    # Table that the deck writes
    variable table plateaus.txt

    # Columns of that table, after the sweep
    variable columns {v(code) v(out) v(vdd) v(xdut.vb) v(xdut.vcas) v(xdut.fine) i(vdd) i(vr1) i(vrb)}

    # Log lines that void a run
    variable failures {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|Unable to open input file|could not find a valid modelname|^\s*Too (few|many) parameters for subcircuit|stepping failed|singular matrix}

    # Figures in the order printed
    variable printed {min_step_lsb dnl_lsb inl_lsb span_v idd_ua carry_ratio carry_agree_lsb hand_span_v cpu_s}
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
    set result [dict create]
    foreach key [lrange $keys 0 end-1] {
        set value [dict get $values $key]
        if {![::avert::ngspice::number $value] || $value <= 0} {
            error "configuration $path: $key '$value' is not a positive number"
        }
        dict set result $key $value
    }
    foreach key {bias_m rb_top rb_cas} {
        if {![string is integer -strict [dict get $result $key]]} {
            error "configuration $path: $key '[dict get $result $key]' is not a whole number"
        }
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

# Piecewise-linear function of the sweep, flat around each point
proc ::avert::linearity::pwl {points steps} {
    set width [expr {0.125 / $steps}]
    set pairs {}
    foreach {x value} $points {
        lappend pairs [expr {$x - $width}] $value [expr {$x + $width}] $value
    }
    return "pwl(v(sweep), [join $pairs {, }])"
}

# Write the bench deck
proc ::avert::linearity::deck {header netlist settings {codes ""}} {
    variable schedule
    variable ramp
    variable ramp_hold
    variable table
    variable columns
    if {$codes eq ""} {
        set codes [codes]
    }
    set last [expr {[llength $codes] - 1}]
    set steps [expr {[llength $schedule] + 1}]

    # Ramp the supply with code 0 on the inputs and OUT held
    set hold {}
    set target {}
    set marks {}
    set levels {}
    for {set point [expr {-$ramp * $steps}]} {$point < 0} {incr point} {
        set x [expr {double($point) / $steps}]
        lappend hold $x $ramp_hold
        lappend target $x [lindex $codes 0]
        lappend marks $x -1
        lappend levels $x [list [lindex $codes 0] [lindex $codes 0] 0.0]
    }

    # Place each code on a plateau, with the scheduled points between
    set index 0
    foreach code $codes next [lrange $codes 1 end] {
        lappend hold $index $::avert::linearity::plateau_hold
        lappend target $index $code
        lappend marks $index $code
        lappend levels $index [list $code $code 0.0]
        if {$next eq ""} {
            break
        }
        set step 0
        foreach point $schedule {
            lassign $point conductance inputs
            set x [expr {$index + double([incr step]) / $steps}]
            lappend hold $x $conductance
            lappend target $x [expr {$inputs eq "new" ? $next : $code}]
            lappend marks $x -1
            lappend levels $x [list $code $next [expr {$inputs eq "new" ? 1.0 : ($inputs eq "old" ? 0.0 : $inputs)}]]
        }
        incr index
    }

    # Units on FINE for each target code
    set fine {}
    foreach {x code} $target {
        lappend fine $x [expr {($code & 7) + ($code >> 3)}]
    }

    # Drive each input from its bit of the code
    set sources {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set bits {}
        foreach {x level} $levels {
            lassign $level code next fraction
            set from [expr {$code >> $bit & 1}]
            lappend bits $x [expr {$from + $fraction * (($next >> $bit & 1) - $from)}]
        }
        lappend sources "Bd$bit d$bit 0 V=v(vdd)*[pwl $bits $steps]"
    }

    set r1 [resistor [dict get $settings res_w]]
    set rb [resistor [dict get $settings rb_w]]
    return [string cat \
        "* trim8 linearity: [llength $codes] codes by continuation\n" \
        ".include $header\n" \
        ".include $netlist\n" \
        "\n" \
        "* Tighten reltol and vntol because the DNL comes from differences of\n" \
        "* plateau voltages near 1.5 V, and the default reltol of 1e-3 lets each\n" \
        "* of them stop up to 1.5 mV (0.6 LSB) short. At 1e-6 the bound is 1.8 uV\n" \
        "* (0.0008 LSB), and abstol of 1e-14 A stands for 13 nV across the\n" \
        "* 941 kOhm output. Bypass skips the devices that did not move, KLU\n" \
        "* factors faster, and neither changes what converges.\n" \
        ".option reltol=1e-6 vntol=1e-8 abstol=1e-14 bypass=1 klu\n" \
        "\n" \
        "* Supply, code sweep and inputs\n" \
        "Bsupply supply 0 V={vdd}*pwl(v(sweep), [expr {-$ramp}], 0, [expr {-0.125 / $steps}], 1, [expr {$last + 1}], 1)\n" \
        "Vdd supply vdd 0\n" \
        "Vsweep sweep 0 0\n" \
        "Bcode code 0 V=[pwl $marks $steps]\n" \
        [join $sources \n] "\n" \
        "\n" \
        "XDUT d0 d1 d2 d3 d4 d5 d6 d7 out vdd 0 trim8\n" \
        "\n" \
        "* Hold OUT to VDD through 1 kOhm while the inputs change, and release it\n" \
        "* on every plateau. Without it a switching step leaves OUT to the 941 kOhm\n" \
        "* ladder, and about one step in two fell back to gmin stepping.\n" \
        "Bhold out 0 I=[pwl $hold $steps]*(v(out)-v(vdd)+[dict get $settings span]/255*[pwl $target $steps])\n" \
        [expr {$::avert::linearity::holdfine ? "Bholdf xdut.fine 0 I=[pwl $hold $steps]*(v(xdut.fine)-v(vdd)+[dict get $settings span]/255*[pwl $fine $steps])\n" : ""}] \
        "\n" \
        "* Lone resistors of R1 and of one R_B segment, 0.1 V across each\n" \
        "Vr1top r1top 0 {vdd}\n" \
        "Vr1 r1bottom 0 {vdd-0.1}\n" \
        "Xr1 r1top r1bottom 0 $r1 L=[dict get $settings res_l]\n" \
        "Vrbtop rbtop 0 {vdd}\n" \
        "Vrb rbbottom 0 {vdd-0.1}\n" \
        "Xrb rbtop rbbottom 0 $rb L=[dict get $settings rb_l]\n" \
        "\n" \
        ".control\n" \
        "dc vsweep [expr {-$ramp}] $last [expr {1.0 / $steps}]\n" \
        "set numdgt=15\n" \
        "set wr_singlescale\n" \
        "set wr_vecnames\n" \
        "wrdata $table [join $columns]\n" \
        ".endc\n" \
        ".end\n"]
}

# Read the plateau values of a finished run
# Returns a dict from code to a dict of out, vdd, vb, vcas, fine, idd, r1 and
# rb (V, A and Ohm).
proc ::avert::linearity::plateaus {folder} {
    variable table
    variable columns
    variable failures

    # Refuse a log with an error in it
    set log [file join $folder run.log]
    if {[catch {open $log r} channel]} {
        error "ngspice left no log $log"
    }
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -- $failures $line]} {
            error "ngspice reported '[string trim $line]' (see $log)"
        }
    }

    # Read the table
    set path [file join $folder $table]
    if {[catch {open $path r} channel]} {
        error "ngspice wrote no table $path (see $log)"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set wanted [list v-sweep {*}$columns]
    if {$header ne $wanted} {
        error "$path has the columns '$header', expected '$wanted'"
    }
    set result [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            error "$path:$number: [llength $words] values for [llength $header] columns"
        }
        foreach word $words {
            if {![::avert::ngspice::number $word]} {
                error "$path:$number: '$word' is not a number"
            }
        }
        lassign $words sweep mark out vdd vb vcas fine supply r1 rb

        # Keep the plateau rows, which carry their code
        if {$mark < -0.5} {
            continue
        }
        set code [expr {round($mark)}]
        if {abs($mark - $code) > 1e-6 || $code < 0 || $code > 255} {
            error "$path:$number: '$mark' is not a code"
        }
        if {[dict exists $result $code]} {
            error "$path:$number: code $code appears twice"
        }
        if {$out < 0 || $out > 1.01 * $vdd} {
            error "$path:$number: OUT is $out V at code $code, outside 0 to VDD $vdd V"
        }
        if {$r1 <= 0 || $rb <= 0} {
            error "$path:$number: a lone resistor carries no current at code $code"
        }
        dict set result $code [dict create out $out vdd $vdd vb $vb vcas $vcas fine $fine \
            idd $supply r1 [expr {0.1 / $r1}] rb [expr {0.1 / $rb}]]
    }

    # Require every code of the sweep
    set missing {}
    foreach code [codes] {
        if {![dict exists $result $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing]} {
        error "$path has no plateau for code [join $missing {, }]"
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

# Printed lines of the figures, 'name = number'
proc ::avert::linearity::report {figures} {
    variable printed
    set lines {}
    foreach name $printed {
        if {[dict exists $figures $name]} {
            lappend lines "$name = [format %.6g [dict get $figures $name]]"
        }
    }
    return [join $lines \n]
}

# Run the deck in a folder and return the CPU time of ngspice (s)
proc ::avert::linearity::simulate {folder header netlist settings} {
    ::avert::ngspice::check
    foreach {name text} [list .spiceinit [init] run.sp [deck $header $netlist $settings]] {
        set channel [open [file join $folder $name] w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
    }
    file delete -- [file join $folder run.log] [file join $folder time.txt] \
        [file join $folder $::avert::linearity::table]
    set results [::avert::ngspice::run_all [list $folder] 1 ::avert::linearity::quiet]
    set result [dict get $results $folder]
    if {[dict get $result status] ne "ok"} {
        error [dict get $result message]
    }
    return [dict get $result cpu]
}

proc ::avert::linearity::quiet {args} {}

# Read an environment variable that signoff sets
proc ::avert::linearity::told {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; signoff sets it for each run"
    }
    return $::env($name)
}

# Run the bench and print its figures
# -read FOLDER takes an earlier run's log and table and simulates nothing.
proc ::avert::linearity::main {root arguments} {
    set config [file join $root cfg trim8.tcl]
    set folder ""
    set corner ""
    foreach {option value} $arguments {
        switch -- $option {
            -config {set config $value}
            -read {set folder $value}
            -corner {set corner $value}
            default {
                puts stderr "linearity: unknown option '$option' (known: -config, -read, -corner)"
                return 2
            }
        }
    }
    if {[llength $arguments] % 2} {
        puts stderr "linearity: option '[lindex $arguments end]' has no value"
        return 2
    }

    try {
        if {$corner eq ""} {
            set corner [told SIGNOFF_CORNER]
        }
        set settings [settings $config $corner]
        set cpu ""
        if {$folder eq ""} {
            set folder [file normalize [told SIGNOFF_DIR]]
            set header [file normalize [told SIGNOFF_HEADER]]
            set netlist [file normalize [told SIGNOFF_NETLIST]]
            set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
            puts stderr "linearity: $corner[expr {$seed eq "" ? "" : " seed $seed"}], sweeping [llength [codes]] codes in $folder"
            set cpu [simulate $folder $header $netlist $settings]
            puts stderr [format "linearity: ngspice took %.2f s of CPU" $cpu]
        }
        set figures [figures [plateaus $folder] $settings]
        if {$cpu ne ""} {
            dict set figures cpu_s $cpu
        }
    } on error {message} {
        puts stderr "linearity: $message"
        return 1
    }
    puts [report $figures]
    return 0
}
