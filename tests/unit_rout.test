# Unit output resistance by hand
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::pdk

file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Allow 10 % between the hand and small-signal values. The stacked formula
# is exact for gm, gds and gmbs, and dropping gmbs alone moves it by about 28 %.
set tolerance 0.10

# Return the 'name = number' values that ngspice printed for the given names
proc spice_values {text names} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|Timestep too small|could not find a valid modelname|simulation\(s\) aborted} $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![regexp $number $value]} {
            error "ngspice printed '$name = $value', which is not a number"
        }
        if {[dict exists $values $name]} {
            error "ngspice printed $name twice"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice printed no value for $name"
        }
    }
    return $values
}

# Read one .param value of the unit bench
proc bench_param {name} {
    set path [file join $::root benches unit.sp]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param\\s.*\\m$name=(\\S+)" $text -> value]} {
        error "$path sets no .param $name"
    }
    return $value
}

# Run ngspice on a deck in the test folder and return its log
proc run_ngspice {name deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set folder [makeDirectory $name]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $init
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set ::env(SPICE_USERINIT_DIR) $folder
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        error "ngspice failed on $path: [lrange [split $log \n] end-5 end]"
    }
    return $log
}

# List the stages of the current path from VSS up, 'stage instance' pairs
# A source stack of N parts has stages src1 to srcN, a single source has src.
proc unit_stages {} {
    set netlist [file join $::root build netlist trim8_unit.spice]
    if {![file isfile $netlist]} {
        error "$netlist is missing (make netlist)"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set parts [lsort -dictionary [regexp -all -line -inline {^XMsrc\d*(?=\s)} $text]]
    if {[llength $parts] == 0} {
        error "$netlist has no source device XMsrc"
    }
    set stages {}
    foreach part $parts {
        lappend stages [string tolower [string range $part 2 end]] [string tolower $part]
    }
    return [list {*}$stages cas xmcas sw xmon]
}

# Write the deck of the unit at OUT = 1.5 V with the bench bias
proc unit_deck {stages} {
    set netlist [file join $::root build netlist trim8_unit.spice]
    set device msky130_fd_pr__nfet_01v8
    set lets {}
    set printed {}
    foreach {stage instance} $stages {
        foreach quantity {gm gds gmbs vds} {
            append lets "let ${quantity}_$stage = @m.xdut.$instance.$device\[$quantity\]\n"
            lappend printed ${quantity}_$stage
        }
    }
    return [string cat \
        "* trim8_unit small-signal output resistance\n" \
        [avert::pdk::header {process tt temp 27 vdd 1.8}] \
        ".include $netlist\n" \
        ".param vcas=[bench_param vcas] iref=[bench_param iref]\n" \
        ".option gmin=1e-18 reltol=1e-6\n" \
        "VDD vdd 0 {vdd}\n" \
        "VCAS vcas 0 {vcas}\n" \
        "BREF vdd vb I={iref}*0.5*(1-tanh((v(vb)-{vdd})/0.05))\n" \
        "XREF vb vcas vdd 0 vb vdd 0 trim8_unit\n" \
        "XDUT vb vcas vdd 0 out vdd 0 trim8_unit\n" \
        "VOUT out 0 dc 1.5 ac 1\n" \
        ".control\n" \
        "op\n" \
        $lets \
        "print $printed\n" \
        "ac lin 1 1m 1m\n" \
        "let rout_ac = 1/real(-i(vout))\n" \
        "print rout_ac\n" \
        ".endc\n" \
        ".end"]
}

# Stack one cascode stage on a resistance below it
proc cascode {below gm gmbs gds} {
    set r [expr {1.0 / $gds}]
    return [expr {$r + $below * (1.0 + ($gm + $gmbs) * $r)}]
}

test unit_rout-1.1 {printed values parse} -body {
    spice_values "Circuit: x\ngm_src = 4.398535e-07\n  gds_src =  4.0e-09 \nNo. of Data Rows : 1\n" {gm_src gds_src}
} -result {gm_src 4.398535e-07 gds_src 4.0e-09}

test unit_rout-1.2 {a garbled number fails} -body {
    spice_values "gm_src = 4.39x8e-07\n" gm_src
} -returnCodes error -result {ngspice printed 'gm_src = 4.39x8e-07', which is not a number}

test unit_rout-1.3 {nan fails} -body {
    spice_values "gm_src = nan\n" gm_src
} -returnCodes error -match glob -result {*not a number}

test unit_rout-1.4 {a missing value fails} -body {
    spice_values "gm_src = 4.4e-07\n" {gm_src gds_src}
} -returnCodes error -result {ngspice printed no value for gds_src}

test unit_rout-1.5 {empty output fails} -body {
    spice_values "" gm_src
} -returnCodes error -result {ngspice printed no value for gm_src}

test unit_rout-1.6 {a value printed twice fails} -body {
    spice_values "gm_src = 1e-07\ngm_src = 2e-07\n" gm_src
} -returnCodes error -result {ngspice printed gm_src twice}

test unit_rout-1.7 {an ngspice error fails though the value is there} -body {
    spice_values "Error: no such vector gm_cas\ngm_src = 1e-07\n" gm_src
} -returnCodes error -match glob -result {ngspice reported: Error: no such vector*}

test unit_rout-1.8 {a complex value fails} -body {
    spice_values "rout_ac = 1.2e+13,-3.0e+09\n" rout_ac
} -returnCodes error -match glob -result {*not a number}

test unit_rout-1.9 {a truncated log fails} -body {
    spice_values "gm_src = \n" gm_src
} -returnCodes error -match glob -result {*not a number}

# Stack every stage on the resistance below it, gmbs dropped on request
proc hand_rout {values stages {body 1}} {
    set rout 0.0
    foreach {stage instance} $stages {
        set gm [dict get $values gm_$stage]
        set gmbs [expr {$body * [dict get $values gmbs_$stage]}]
        set gds [dict get $values gds_$stage]
        set rout [cascode $rout $gm $gmbs $gds]
    }
    return $rout
}

# Simulate the unit once for the hand calculation
puts "unit_rout: running ngspice on trim8_unit at tt, OUT at 1.5 V"
set stages {}
set simulated {}
if {[catch {
    set stages [unit_stages]
    set names {}
    foreach {stage instance} $stages {
        lappend names gm_$stage gds_$stage gmbs_$stage vds_$stage
    }
    lappend names rout_ac
    set simulated [spice_values [run_ngspice unit_rout [unit_deck $stages]] $names]
} message]} {
    puts "unit_rout: $message"
    set names rout_ac
    set simulated {}
}

test unit_rout-2.1 {the operating point is read} -body {
    foreach {stage instance} $stages {
        puts [format "unit_rout: %-4s gm %.4g S  gds %.4g S  gmbs %.4g S  vds %.4f V" $stage \
                  [dict get $simulated gm_$stage] [dict get $simulated gds_$stage] \
                  [dict get $simulated gmbs_$stage] [dict get $simulated vds_$stage]]
    }
    llength [dict keys $simulated]
} -result [llength $names]

# The lower parts of a source stack work in triode, so only the whole
# source gets the saturation test.
test unit_rout-2.2 {source, cascode and switch are saturated in weak inversion} -body {
    set drops [dict create src 0.0]
    foreach {stage instance} $stages {
        set vds [dict get $simulated vds_$stage]
        if {[string match src* $stage]} {
            dict set drops src [expr {[dict get $drops src] + $vds}]
        } else {
            dict set drops $stage $vds
        }
    }
    set low {}
    dict for {stage vds} $drops {
        if {$vds < 4 * 0.02585} {
            lappend low $stage
        }
    }
    set low
} -result {}

test unit_rout-2.3 {hand output resistance matches the small-signal one} -body {
    set source [hand_rout $simulated [lrange $stages 0 end-4]]
    set pair [hand_rout $simulated [lrange $stages 0 end-2]]
    set hand [hand_rout $simulated $stages]
    set rout_ac [dict get $simulated rout_ac]
    set error [expr {$hand / $rout_ac - 1.0}]
    puts [format "unit_rout: source %.4g Ohm, with cascode %.4g Ohm, with switch %.4g Ohm" $source $pair $hand]
    puts [format "unit_rout: small-signal %.4g Ohm, hand differs by %+.2f %%" $rout_ac [expr {100 * $error}]]
    expr {abs($error) <= $tolerance}
} -result 1

test unit_rout-2.4 {dropping the body effect is caught} -body {
    set hand [hand_rout $simulated $stages 0]
    set error [expr {$hand / [dict get $simulated rout_ac] - 1.0}]
    puts [format "unit_rout: without gmbs the hand value differs by %+.2f %%" [expr {100 * $error}]]
    expr {abs($error) > $tolerance}
} -result 1

# Run the unit bench itself on the schematic netlist at tt
proc bench_deck {} {
    set path [file join $::root benches unit.sp]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return [string cat \
        "[lindex $lines 0]\n" \
        [avert::pdk::header {process tt temp 27 vdd 1.8}] \
        ".include [file join $::root build netlist trim8_unit.spice]\n" \
        [join [lrange $lines 1 end] \n]]
}

# Allow 25 % between the bench chord and the hand value at mid-swing. The
# chord is lower because the output switch leaves saturation near 1.2 V,
# and a factor of 2 or a reversed sign still falls far outside.
test unit_rout-3.1 {the bench chord lies near the hand value at mid-swing} -body {
    set hand [hand_rout $simulated $stages]
    set bench [dict get [spice_values [run_ngspice unit_bench [bench_deck]] rout_gohm] rout_gohm]
    set error [expr {$bench * 1e9 / $hand - 1.0}]
    puts [format "unit_rout: bench chord %.4g Ohm, hand at 1.5 V %.4g Ohm, chord differs by %+.2f %%" \
        [expr {$bench * 1e9}] $hand [expr {100 * $error}]]
    expr {abs($error) <= 0.25}
} -result 1

cleanupTests
