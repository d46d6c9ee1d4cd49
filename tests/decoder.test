# Decoder tests
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::config
package require avert::decoder
package require avert::pdk
package require avert::corners
package require avert::ngspice

file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [file join $root build tests decoder]
set cases [file join $root tests cases decoder]
set limits [file join $root signoff trim8.limits.toml]
set params [::avert::config::read [file join $root cfg trim8.tcl]]
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set tolerance 0.005
file delete -force -- $scratch
file mkdir $scratch

# Report one step
proc progress {message} {
    puts "decoder: $message"
    flush stdout
}

# Write the schematic into a folder and netlist it
proc emit {params folder} {
    global root
    file mkdir $folder
    set path [file join $folder trim8_decoder.sch]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [::avert::schematic::preamble "written by tests/decoder.test"]
    puts $channel [join [::avert::schematic::decoder $params] \n]
    close $channel
    puts [exec sh [file join $root lib avert xschem_netlist.sh] $path [file join $folder out] 2>@1]
    return [file join $folder out trim8_decoder.spice]
}

# Read the port list of a subckt
proc subckt_ports {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    if {![regexp -line "^\\.subckt $cell\\s+(.*)$" $text -> ports]} {
        error "$path has no .subckt $cell line"
    }
    return [regexp -all -inline {\S+} $ports]
}

# List the outputs in port order, written out from the port rules
proc outputs {bits fine} {
    set names {}
    for {set bit 0} {$bit < $fine} {incr bit} {
        lappend names F[expr {1 << $bit}] F[expr {1 << $bit}]B
    }
    for {set line 1} {$line < (1 << ($bits - $fine))} {incr line} {
        lappend names C$line CB$line
    }
    return $names
}

# Give the level of every output for one code
proc truth {bits fine code} {
    set levels {}
    for {set bit 0} {$bit < $fine} {incr bit} {
        set level [expr {($code >> $bit) & 1}]
        lappend levels $level [expr {1 - $level}]
    }
    set coarse [expr {$code >> $fine}]
    for {set line 1} {$line < (1 << ($bits - $fine))} {incr line} {
        set level [expr {$coarse >= $line}]
        lappend levels $level [expr {1 - $level}]
    }
    return $levels
}

# Count the kit transistors of a netlist by cell
proc transistors {netlist} {
    global cells
    set channel [open $cells r]
    set kit [dict create]
    set cell ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
            dict set kit $cell 0
        } elseif {$cell ne "" && [regexp {^[Xx]} $line]} {
            dict incr kit $cell
        } elseif {[regexp {^\.ends} $line]} {
            set cell ""
        }
    }
    close $channel
    set channel [open $netlist r]
    set counts [dict create]
    set total 0
    foreach line [split [read $channel] \n] {
        if {![regexp {^[xX]\S*\s.*\s(\S+)\s*$} $line -> model]} {
            continue
        }
        if {![dict exists $kit $model]} {
            error "$netlist uses $model, which the kit's cell library lacks"
        }
        dict incr counts [string map {sky130_fd_sc_hd__ ""} $model]
        incr total [dict get $kit $model]
    }
    close $channel
    return [list $total [lsort -stride 2 $counts]]
}

# Write a deck that steps through every code in one DC sweep
# Each input is a behavioural source on the swept code, so each code starts
# from the solution of the one before. The supply current is taken in a
# second sweep with gmin lowered to 1e-15 S, because the default 1 pS across
# every junction adds some 0.17 nA that no device draws. The truth sweep keeps
# the default, because the lower gmin costs it half as much CPU again.
proc deck {folder netlist bits fine corner} {
    global cells
    set names [outputs $bits $fine]
    set last [expr {(1 << $bits) - 1}]
    set inputs {}
    set lines [list "* trim8_decoder truth sweep, written by tests/decoder.test" \
        [string trimright [::avert::pdk::header $corner] \n] \
        ".include $cells" ".include $netlist" \
        "Vsupply VDD 0 {vdd}" "Vground VSS 0 0" "Vcode code 0 0"]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set low [expr {1 << $bit}]
        lappend lines "BD$bit D$bit 0 V={vdd}*(floor((v(code)+0.5)/$low)-2*floor((v(code)+0.5)/[expr {2 * $low}]))"
        lappend inputs D$bit
    }
    lappend lines "Xdecoder [join $inputs] [join $names] VDD VSS trim8_decoder" \
        .control "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "dc Vcode 0 $last 1" "wrdata sweep.txt [join [lmap name $names {string cat v($name)}]]" \
        "option gmin=1e-15" "dc Vcode 0 $last $last" "let isupply = -i(Vsupply)" \
        "wrdata current.txt isupply" .endc .end
    ::avert::ngspice::prepare $folder "[join $lines \n]\n"
}

# Read a sweep table of every code
proc sweep {folder name bits fine} {
    set columns [concat v-sweep [lmap output [outputs $bits $fine] {string cat v($output)}]]
    return [::avert::ngspice::table $folder $name $columns [expr {1 << $bits}]]
}

# Read the supply current at the first and last code
proc currents {folder name bits} {
    set rows [::avert::ngspice::table $folder $name {v-sweep isupply} 2]
    set last [expr {(1 << $bits) - 1}]
    if {[lindex $rows 0 0] != 0 || [lindex $rows 1 0] != $last} {
        error "[file join $folder $name] holds codes [lindex $rows 0 0] and [lindex $rows 1 0], expected 0 and $last"
    }
    return [list [lindex $rows 0 1] [lindex $rows 1 1]]
}

# Compare a sweep with the truth table, giving the worst error and the misses
proc judge {rows bits fine vdd tolerance} {
    set names [outputs $bits $fine]
    set worst 0.0
    set misses {}
    set index 0
    foreach row $rows {
        set values [lrange $row 1 end]
        set code [expr {round([lindex $row 0])}]
        if {$code != $index} {
            error "row $index of the sweep holds code [lindex $row 0]"
        }
        foreach name $names value $values level [truth $bits $fine $code] {
            set deviation [expr {abs($value - $level * $vdd)}]
            if {$deviation > $worst} {
                set worst $deviation
            }
            if {$deviation > $tolerance} {
                lappend misses "$name at code $code"
            }
        }
        incr index
    }
    if {$index != (1 << $bits)} {
        error "the sweep has $index codes, expected [expr {1 << $bits}]"
    }
    return [list $worst $misses]
}

# Judge one finished run
proc verdict {results folder bits fine vdd} {
    global tolerance
    set result [dict get $results $folder]
    if {[dict get $result status] ne "ok"} {
        error "run in $folder failed: [dict get $result message]"
    }
    lassign [judge [sweep $folder sweep.txt $bits $fine] $bits $fine $vdd $tolerance] worst misses
    lassign [currents $folder current.txt $bits] first last
    return [dict create worst $worst misses $misses cpu [dict get $result cpu] \
        idd_first $first idd_last $last]
}

# Replace single values of the hand-made table
proc altered {rows changes} {
    foreach {row column value} $changes {
        lset rows $row $column $value
    }
    return $rows
}

# Generator

test decoder-1.1 {same parameters give the same lines} -body {
    progress "determinism"
    set reordered [dict create]
    foreach key [lreverse [dict keys $params]] {
        dict set reordered $key [dict get $params $key]
    }
    expr {[::avert::schematic::decoder $params] eq [::avert::schematic::decoder $reordered]}
} -result 1

test decoder-1.2 {a missing bit count fails} -body {
    ::avert::schematic::decoder [dict remove $params bits]
} -returnCodes error -result "schematic of trim8_decoder needs parameter bits"

test decoder-1.3 {as many fine bits as bits fails} -body {
    ::avert::schematic::decoder [dict replace $params bits 3 fine 3]
} -returnCodes error -result "schematic of trim8_decoder: bits 3 and fine 3 leave 0 coarse bits, and 1 to 8 can be drawn"

test decoder-1.4 {nine coarse bits fail and eight are drawn} -body {
    set lines [::avert::schematic::decoder [dict replace $params bits 11 fine 3]]
    list [llength [lsearch -all $lines "C \{sky130_stdcells/*"]] \
        [catch {::avert::schematic::decoder [dict replace $params bits 12 fine 3]} message] $message
} -result {516 1 {schematic of trim8_decoder: bits 12 and fine 3 leave 9 coarse bits, and 1 to 8 can be drawn}}

test decoder-1.5 {a fine count that is not whole fails} -body {
    ::avert::schematic::decoder [dict replace $params fine 2.5]
} -returnCodes error -result "schematic of trim8_decoder: fine must be a whole number of at least 1, got '2.5'"

test decoder-1.6 {trim8 uses 68 kit cells of four kinds} -body {
    set counts [dict create]
    foreach line [::avert::schematic::decoder $params] {
        if {[regexp {^C \{sky130_stdcells/(\S+)\.sym\}} $line -> kind]} {
            dict incr counts $kind
        }
    }
    lsort -stride 2 $counts
} -result {a21oi_1 22 inv_1 38 nand2_1 4 nor2_1 4}

test decoder-1.7 {every cell ties its power pins to VDD and VSS} -body {
    set odd {}
    foreach line [::avert::schematic::decoder $params] {
        if {[string match "C \{sky130_stdcells/*" $line]
                && ![string match "*VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__*" $line]} {
            lappend odd $line
        }
    }
    set odd
} -result {}

# Netlist

test decoder-2.1 {trim8_decoder netlists with its ports in order} -body {
    progress "netlisting trim8_decoder through xschem"
    set netlist [emit $params [file join $scratch trim8]]
    set ports [subckt_ports $netlist trim8_decoder]
    set expected {D0 D1 D2 D3 D4 D5 D6 D7 F1 F1B F2 F2B F4 F4B}
    for {set line 1} {$line <= 31} {incr line} {
        lappend expected C$line CB$line
    }
    lappend expected VDD VSS
    list [llength $ports] [expr {$ports eq $expected}]
} -result {78 1}

test decoder-2.2 {trim8_decoder has 240 kit transistors} -body {
    lassign [transistors [file join $scratch trim8 out trim8_decoder.spice]] total counts
    progress "$total transistors in $counts"
    list $total $counts
} -result {240 {a21oi_1 22 inv_1 38 nand2_1 4 nor2_1 4}}

test decoder-2.3 {swapped ports are seen} -body {
    subckt_ports [file join $cases swapped_ports.spice] trim8_decoder
} -result {D0 D1 F1B F1 C1 CB1 VDD VSS}

test decoder-2.4 {a netlist without its subckt line fails} -body {
    subckt_ports [file join $cases no_subckt.spice] trim8_decoder
} -returnCodes error -match glob -result "*no_subckt.spice has no .subckt trim8_decoder line"

test decoder-2.5 {a cell the kit lacks fails the count} -body {
    transistors [file join $cases unknown_cell.spice]
} -returnCodes error -match glob -result "*uses sky130_fd_sc_hd__nocell_1, which the kit's cell library lacks"

# Checker on hand-made tables

test decoder-3.1 {the right table passes} -body {
    judge [sweep $cases good.txt 2 1] 2 1 1.8 $tolerance
} -result {0.0 {}}

test decoder-3.2 {a high output just inside the tolerance passes, just past fails} -body {
    set rows [sweep $cases good.txt 2 1]
    list [judge [altered $rows {0 4 1.7951}] 2 1 1.8 $tolerance] \
        [lindex [judge [altered $rows {0 4 1.7949}] 2 1 1.8 $tolerance] 1]
} -match glob -result {{0.0049* {}} {{CB1 at code 0}}}

test decoder-3.3 {a low output just inside the tolerance passes, just past fails} -body {
    set rows [sweep $cases good.txt 2 1]
    list [judge [altered $rows {1 3 0.0049}] 2 1 1.8 $tolerance] \
        [lindex [judge [altered $rows {1 3 0.0051}] 2 1 1.8 $tolerance] 1]
} -match glob -result {{0.0049* {}} {{C1 at code 1}}}

test decoder-3.4 {the worst error is the larger in either order} -body {
    set rows [sweep $cases good.txt 2 1]
    set first [lindex [judge [altered $rows {0 1 0.003 3 2 0.002}] 2 1 1.8 $tolerance] 0]
    set second [lindex [judge [altered $rows {0 1 0.002 3 2 0.003}] 2 1 1.8 $tolerance] 0]
    list [format %.4f $first] [format %.4f $second]
} -result {0.0030 0.0030}

test decoder-3.5 {a table without one output fails} -body {
    sweep $cases missing_column.txt 2 1
} -returnCodes error -match glob -result "*missing_column.txt has no column v(CB1)"

test decoder-3.6 {a table with nan fails} -body {
    sweep $cases nan.txt 2 1
} -returnCodes error -match glob -result "*nan.txt: 'nan' is not a number"

test decoder-3.7 {a table short of one code fails} -body {
    sweep $cases short.txt 2 1
} -returnCodes error -match glob -result "*short.txt has 3 rows, expected 4"

test decoder-3.8 {a table with codes out of order fails} -body {
    judge [sweep $cases out_of_order.txt 2 1] 2 1 1.8 $tolerance
} -returnCodes error -result "row 1 of the sweep holds code 2"

test decoder-3.9 {a missing table fails} -body {
    sweep $cases no_such.txt 2 1
} -returnCodes error -match glob -result "*wrote no table no_such.txt*"

test decoder-3.10 {the current table gives the first and last code} -body {
    currents $cases current.txt 8
} -result {5.7e-11 6.2e-11}

test decoder-3.11 {a current table short of one code fails} -body {
    currents $cases current_short.txt 8
} -returnCodes error -match glob -result "*current_short.txt has 1 rows, expected 2"

test decoder-3.12 {a current of nan fails} -body {
    currents $cases current_nan.txt 8
} -returnCodes error -match glob -result "*current_nan.txt: '-nan' is not a number"

test decoder-3.13 {a current at the wrong code fails} -body {
    currents $cases current_code.txt 8
} -returnCodes error -match glob -result "*current_code.txt holds codes 0 and 254, expected 0 and 255"

# Simulation

set corners [::avert::corners::select $limits {tt ss ff ss_hot}]
set tt [dict get $corners tt]
set runs {}

test decoder-4.1 {every deck runs} -body {
    ::avert::ngspice::check

    # Write the corner decks of trim8 and the small decks at tt
    dict for {name corner} $corners {
        set folder [file join $scratch $name]
        deck $folder [file join $scratch trim8 out trim8_decoder.spice] 8 3 $corner
        lappend runs $folder
    }
    set small [emit [dict replace $params bits 4 fine 1] [file join $scratch small_netlist]]
    deck [file join $scratch small] $small 4 1 $tt
    deck [file join $scratch wrong] [file join $cases wrong_line.spice] 4 1 $tt
    deck [file join $scratch unknown] [file join $cases unknown_cell.spice] 2 1 $tt
    lappend runs [file join $scratch small] [file join $scratch wrong] [file join $scratch unknown]

    # Run two at a time
    progress "running [llength $runs] decks, all 256 codes at each trim8 corner"
    set results [::avert::ngspice::run_all $runs 2 {apply {{folder result done total} {
        set cpu [dict get $result cpu]
        if {$cpu ne ""} {
            set cpu [format "%.2f s CPU" $cpu]
        }
        progress "$done/$total [file tail $folder]: [dict get $result status] $cpu"
    }}}]
    lmap folder $runs {dict get $results $folder status}
} -result {ok ok ok ok ok ok failed}

foreach name {tt ss ff ss_hot} number {2 3 4 5} {
    test decoder-4.$number "every code at $name gives every output within 5 mV of its rail" -body {
        set figures [verdict $results [file join $scratch $name] 8 3 [dict get $corners $name vdd]]
        progress [format "%s: worst error %.3g mV, static current %.1f pA at code 0 and %.1f pA at code 255, %.2f s CPU" \
            $name [expr {[dict get $figures worst] * 1e3}] [expr {[dict get $figures idd_first] * 1e12}] \
            [expr {[dict get $figures idd_last] * 1e12}] [dict get $figures cpu]]
        dict get $figures misses
    } -result {}
}

test decoder-4.6 {a decoder of three coarse bits and one fine bit passes} -body {
    dict get [verdict $results [file join $scratch small] 4 1 [dict get $tt vdd]] misses
} -result {}

test decoder-4.7 {the hand-made netlist with one wrong line fails on that line} -body {
    dict get [verdict $results [file join $scratch wrong] 4 1 [dict get $tt vdd]] misses
} -result {{C5 at code 8} {CB5 at code 8} {C5 at code 9} {CB5 at code 9}}

test decoder-4.8 {a run that fails gives no figures} -body {
    verdict $results [file join $scratch unknown] 2 1 [dict get $tt vdd]
} -returnCodes error -match glob -result "run in *unknown failed: ngspice failed*"

test decoder-4.9 {a finished run without its table fails} -body {
    set folder [file join $scratch small]
    file delete [file join $folder sweep.txt]
    verdict $results $folder 4 1 [dict get $tt vdd]
} -returnCodes error -match glob -result "*wrote no table sweep.txt*"

cleanupTests
