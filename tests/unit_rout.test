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

# Write the deck of the unit at OUT = 1.5 V with the bench bias
proc unit_deck {} {
    set netlist [file join $::root build netlist trim8_unit.spice]
    if {![file isfile $netlist]} {
        error "$netlist is missing (make netlist)"
    }
    set device msky130_fd_pr__nfet_01v8
    set lets {}
    foreach {stage instance} {src xmsrc cas xmcas sw xmon} {
        foreach quantity {gm gds gmbs vds} {
            append lets "let ${quantity}_$stage = @m.xdut.$instance.$device\[$quantity\]\n"
        }
    }
    return [string cat \
        "* trim8_unit small-signal output resistance\n" \
        [avert::pdk::header {process tt temp 27 vdd 1.8}] \
        ".include $netlist\n" \
        ".param vcas=[bench_param vcas] iref=[bench_param iref]\n" \
        ".option gmin=1e-18 reltol=1e-6\n" \
        ".nodeset v(vb)=0.5\n" \
        "VDD vdd 0 {vdd}\n" \
        "VCAS vcas 0 {vcas}\n" \
        "IREF vdd vb {iref}\n" \
        "XREF vb vcas vdd 0 vb vdd 0 trim8_unit\n" \
        "XDUT vb vcas vdd 0 out vdd 0 trim8_unit\n" \
        "VOUT out 0 dc 1.5 ac 1\n" \
        ".control\n" \
        "op\n" \
        $lets \
        "print gm_src gds_src gmbs_src vds_src gm_cas gds_cas gmbs_cas vds_cas gm_sw gds_sw gmbs_sw vds_sw\n" \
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

# Simulate the unit once for the hand calculation
set names {gm_src gds_src gmbs_src vds_src gm_cas gds_cas gmbs_cas vds_cas gm_sw gds_sw gmbs_sw vds_sw rout_ac}
puts "unit_rout: running ngspice on trim8_unit at tt, OUT at 1.5 V"
set simulated {}
if {[catch {spice_values [run_ngspice unit_rout [unit_deck]] $names} simulated]} {
    puts "unit_rout: $simulated"
    set simulated {}
}

test unit_rout-2.1 {the operating point is read} -body {
    dict with simulated {}
    foreach stage {src cas sw} {
        puts [format "unit_rout: %-3s gm %.4g S  gds %.4g S  gmbs %.4g S  vds %.4f V" $stage \
                  [set gm_$stage] [set gds_$stage] [set gmbs_$stage] [set vds_$stage]]
    }
    llength [dict keys $simulated]
} -result [llength $names]

test unit_rout-2.2 {every stage is saturated in weak inversion} -body {
    dict with simulated {}
    set low {}
    foreach stage {src cas sw} {
        if {[set vds_$stage] < 4 * 0.02585} {
            lappend low $stage
        }
    }
    set low
} -result {}

test unit_rout-2.3 {hand output resistance matches the small-signal one} -body {
    dict with simulated {}
    set source [expr {1.0 / $gds_src}]
    set pair [cascode $source $gm_cas $gmbs_cas $gds_cas]
    set hand [cascode $pair $gm_sw $gmbs_sw $gds_sw]
    set error [expr {$hand / $rout_ac - 1.0}]
    puts [format "unit_rout: source %.4g Ohm, with cascode %.4g Ohm, with switch %.4g Ohm" $source $pair $hand]
    puts [format "unit_rout: small-signal %.4g Ohm, hand differs by %+.2f %%" $rout_ac [expr {100 * $error}]]
    expr {abs($error) <= $tolerance}
} -result 1

test unit_rout-2.4 {dropping the body effect is caught} -body {
    dict with simulated {}
    set pair [cascode [expr {1.0 / $gds_src}] $gm_cas 0 $gds_cas]
    set hand [cascode $pair $gm_sw 0 $gds_sw]
    set error [expr {$hand / $rout_ac - 1.0}]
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
    dict with simulated {}
    set hand [cascode [cascode [expr {1.0 / $gds_src}] $gm_cas $gmbs_cas $gds_cas] $gm_sw $gmbs_sw $gds_sw]
    set bench [dict get [spice_values [run_ngspice unit_bench [bench_deck]] rout_gohm] rout_gohm]
    set error [expr {$bench * 1e9 / $hand - 1.0}]
    puts [format "unit_rout: bench chord %.4g Ohm, hand at 1.5 V %.4g Ohm, chord differs by %+.2f %%" \
        [expr {$bench * 1e9}] $hand [expr {100 * $error}]]
    expr {abs($error) <= 0.25}
} -result 1

cleanupTests
