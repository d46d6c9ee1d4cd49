# Configuration reader
package provide avert::config 0.1

namespace eval ::avert::config {
    # key {kind low high grid} with lengths in um, current in A, voltage in V
    variable schema {
        block  {name}
        i_unit {real 1e-12 1e-3}
        vdd    {real 0.5 5.0}
        src_w  {length 0.42 100}
        src_l  {length 0.15 160}
        src_stack {count 1 8}
        cas_w  {length 0.42 100}
        cas_l  {length 0.15 20}
        sw_w   {length 0.42 100}
        sw_l   {length 0.15 20}
        res_w  {choice 0.35 0.69 1.41 2.85 5.73}
        res_l  {length 0.5 1000 0.01}
        v_cas  {real 0.0 5.0}
    }
    variable grid 0.005

    # Figures that size records for the benches and the reader, not drawn
    variable recorded {
        bits      {count 2 16}
        fine      {count 1 8}
        span      {real 0.01 5.0}
        r1        {real 1.0 1e9}
        src_gmid  {real 0.1 40}
        sigma_u   {corners 0 1}
        sigma_r   {corners 0 1}
        carry_sigma_lsb {corners 0 10}
        noise_unit_uv {real 0 1e6}
        noise_bias_uv {real 0 1e6}
        noise_res_uv  {real 0 1e6}
        noise_uv      {real 0 1e6}
    }

    # Bias block keys, all or none
    variable bias {
        bias_m {count 1 100}
        rb_w   {choice 0.35 0.69 1.41 2.85 5.73}
        rb_l   {length 0.5 1000 0.01}
        rb_top {count 1 100}
        rb_cas {count 1 100}
        cvb_w  {length 0.42 100}
        cvb_l  {length 0.15 20}
        cvb_m  {count 0 1000}
    }

    # Capacitor at OUT of a low-noise design, all or none
    variable output {
        cout_w {length 0.42 100}
        cout_l {length 0.15 20}
        cout_m {count 1 1000}
    }

    # Active grid of the unit array, all or none
    variable plan {
        plan_columns {count 1 64}
        plan_rows    {count 1 64}
    }

    # Longest channel of one nfet_01v8 model bin
    variable lbin 20
}

# Read a configuration file into a dict
proc ::avert::config::read {path} {
    if {![file exists $path]} {
        error "configuration $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "configuration $path can't be read: $channel"
    }
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Parse configuration text, one 'key value' a line
proc ::avert::config::parse {text {source configuration}} {
    variable schema
    variable recorded
    variable bias
    variable output
    variable plan
    variable lbin
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 2} {
            error "$source:$number: expected 'key value', got '$line'"
        }
        lassign $line key value
        if {![dict exists $schema $key] && ![dict exists $recorded $key] && ![dict exists $bias $key]
                && ![dict exists $output $key] && ![dict exists $plan $key]} {
            error "$source:$number: unknown key '$key'"
        }
        if {[dict exists $values $key]} {
            error "$source:$number: key '$key' is given twice"
        }
        dict set values $key [check $key $value "$source:$number"]
    }

    # Require every key
    set missing {}
    foreach key [dict keys $schema] {
        if {![dict exists $values $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing]} {
        error "$source: missing [join $missing {, }]"
    }

    # Take the bias, output capacitor and array plan keys as groups
    foreach {group keys} [list bias [dict keys $bias] "output capacitor" [dict keys $output] \
                              "array plan" [dict keys $plan]] {
        set given {}
        set missing {}
        foreach key $keys {
            if {[dict exists $values $key]} {
                lappend given $key
            } else {
                lappend missing $key
            }
        }
        if {[llength $given] && [llength $missing]} {
            error "$source: the $group keys come together, [join $given {, }] without [join $missing {, }]"
        }
    }

    # Split the source into model bins
    set part [expr {[dict get $values src_l] / [dict get $values src_stack]}]
    if {$part > $lbin + 1e-9} {
        error "$source: src_l [dict get $values src_l] in [dict get $values src_stack] parts gives [format %g $part] um, past the longest model bin of $lbin um"
    }
    if {$part < 0.15 - 1e-9 || abs($part / 0.005 - round($part / 0.005)) > 1e-6} {
        error "$source: src_l [dict get $values src_l] does not split into [dict get $values src_stack] parts on the 0.005 um grid of at least 0.15 um"
    }

    if {[dict get $values v_cas] >= [dict get $values vdd]} {
        error "$source: v_cas [dict get $values v_cas] must lie below vdd [dict get $values vdd]"
    }
    return $values
}

# Check one value against its schema entry
proc ::avert::config::check {key value where} {
    variable schema
    variable recorded
    variable bias
    variable output
    variable plan
    variable grid
    if {[dict exists $schema $key]} {
        set rule [dict get $schema $key]
    } elseif {[dict exists $bias $key]} {
        set rule [dict get $bias $key]
    } elseif {[dict exists $output $key]} {
        set rule [dict get $output $key]
    } elseif {[dict exists $plan $key]} {
        set rule [dict get $plan $key]
    } else {
        set rule [dict get $recorded $key]
    }
    set kind [lindex $rule 0]

    if {$kind eq "name"} {
        if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
            error "$where: $key '$value' must be a lower-case name"
        }
        return $value
    }
    if {$kind eq "corners"} {
        if {![string is list $value] || [llength $value] == 0 || [llength $value] % 2} {
            error "$where: $key '$value' must be corner names with a value each"
        }
        dict for {corner number} $value {
            if {![regexp {^[a-z][a-z0-9_]*$} $corner]} {
                error "$where: $key corner '$corner' must be a lower-case name"
            }
            check_range $key $corner $number [lindex $rule 1] [lindex $rule 2] $where
        }
        return $value
    }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$where: $key '$value' is not a number"
    }
    if {$kind eq "count"} {
        if {![string is integer -strict $value]} {
            error "$where: $key '$value' is not a whole number"
        }
        lassign $rule kind low high
        if {$value < $low || $value > $high} {
            error "$where: $key $value lies outside $low to $high"
        }
        return $value
    }
    if {$kind eq "choice"} {
        foreach allowed [lrange $rule 1 end] {
            if {abs($value - $allowed) < 1e-9} {
                return $allowed
            }
        }
        error "$where: $key $value is not one of [join [lrange $rule 1 end] {, }]"
    }
    lassign $rule kind low high step
    if {$step eq ""} {
        set step $grid
    }
    if {$value < $low || $value > $high} {
        error "$where: $key $value lies outside $low to $high"
    }
    if {$kind eq "length"} {
        set steps [expr {$value / $step}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$where: $key $value is not on the $step um grid"
        }
    }
    return $value
}

# Pick some keys of a configuration
proc ::avert::config::pick {values keys} {
    set picked [dict create]
    foreach key $keys {
        dict set picked $key [dict get $values $key]
    }
    return $picked
}

# Check one corner's value of a recorded figure
proc ::avert::config::check_range {key corner value low high where} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$where: $key at $corner '$value' is not a number"
    }
    if {$value < $low || $value > $high} {
        error "$where: $key at $corner $value lies outside $low to $high"
    }
}
