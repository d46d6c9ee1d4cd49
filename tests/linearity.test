# Linearity bench tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::linearity
package require avert::pdk
set cases [file join $root tests cases linearity]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Report one step
proc progress {message} {
    puts "linearity: $message"
    flush stdout
}

# Build the outputs of an ideal DAC with some weights changed, in LSB
proc outputs {changes} {
    set fine {1.0 2.0 4.0}
    set coarse [lrepeat 31 8.0]
    foreach {segment weight} $changes {
        lset coarse [expr {$segment - 1}] $weight
    }
    return [::avert::linearity::transfer 0.0 $fine $coarse]
}

# Take some figures of a transfer, rounded
proc measured {outputs names} {
    set figures [::avert::linearity::measures $outputs]
    return [lmap name $names {format %.5f [dict get $figures $name]}]
}

# Run the bench script and return its exit code and output
proc bench {args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root benches linearity.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

test linearity-1.1 {an ideal DAC has no DNL or INL and steps of one LSB} -body {
    progress "behavioural loop on hand weights"
    measured [outputs {}] {min_step_lsb dnl_lsb inl_lsb}
} -result {1.00000 0.00000 0.00000}

test linearity-1.2 {one coarse weight of 8.6 LSB gives the hand DNL and INL} -body {
    # The end points grow by 0.6, so the LSB is 255.6/255. The 127 to 128 step
    # is 8.6 - 7 = 1.6 old LSB, 1.6 x 255/255.6 = 1.59624, so DNL 0.59624.
    # INL peaks at code 127, 127 - 127 x 255/255.6 = 0.29812.
    measured [outputs {16 8.6}] {dnl_lsb inl_lsb}
} -result {0.59624 0.29812}

test linearity-1.3 {a coarse weight under the fine sum makes a step negative} -body {
    set figures [::avert::linearity::measures [outputs {16 6.5}]]
    expr {[dict get $figures min_step_lsb] < 0}
} -result 1

test linearity-1.4 {DNL and INL keep the worse of unequal errors in both orders} -body {
    set first [measured [outputs {3 8.3 20 8.45}] {dnl_lsb inl_lsb}]
    set second [measured [outputs {3 8.45 20 8.3}] {dnl_lsb inl_lsb}]
    list [expr {[lindex $first 0] == [lindex $second 0]}] \
        [expr {[lindex $first 0] > 0.44 && [lindex $first 0] < 0.46}] \
        [expr {[lindex $first 1] != [lindex $second 1]}]
} -result {1 1 1}

test linearity-1.5 {a step just past 0.5 LSB DNL and an output just past 1 LSB INL are reported past} -body {
    # A straight line with code 100 moved down leaves the end points alone
    set line {}
    for {set code 0} {$code < 256} {incr code} {
        lappend line [expr {-double($code)}]
    }
    set dnl [lreplace $line 100 100 -100.51]
    set inl [lreplace $line 100 100 -101.01]
    set a [::avert::linearity::measures $dnl]
    set b [::avert::linearity::measures $inl]
    list [expr {[dict get $a dnl_lsb] > 0.5}] [expr {[dict get $b inl_lsb] > 1.0}]
} -result {1 1}

test linearity-1.6 {a transfer that rises has no LSB and fails} -body {
    ::avert::linearity::measures {0.0 1.0 2.0}
} -returnCodes error -result {the output does not fall from the first code to the last, so there is no LSB}

test linearity-2.1 {a finished run gives every figure} -body {
    progress "figures of a recorded tt run"
    lassign [bench -read [file join $cases good] -corner tt] code output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = \S+$} $line -> name]} {
            lappend names $name
        }
    }
    list $code $names
} -result {0 {min_step_lsb dnl_lsb inl_lsb span_v idd_ua carry_ratio carry_agree_lsb hand_span_v}}

test linearity-2.2 {a table without code 7 fails and prints no figure} -body {
    lassign [bench -read [file join $cases no_code7] -corner tt] code output
    list $code [regexp {no plateau for code 7} $output] [regexp {dnl_lsb =} $output]
} -result {1 1 0}

test linearity-2.3 {a value that is not a number fails} -body {
    lassign [bench -read [file join $cases not_a_number] -corner tt] code output
    list $code [regexp {'nan' is not a number} $output] [regexp {dnl_lsb =} $output]
} -result {1 1 0}

test linearity-2.4 {an ngspice error in the log fails} -body {
    lassign [bench -read [file join $cases ngspice_error] -corner tt] code output
    list $code [regexp {ngspice reported 'Error: } $output] [regexp {dnl_lsb =} $output]
} -result {1 1 0}

test linearity-2.5 {a corner that the configuration lacks fails} -body {
    lassign [bench -read [file join $cases good] -corner nokit] code output
    list $code [regexp {no carry_sigma_lsb at corner 'nokit'} $output]
} -result {1 1}

test linearity-2.7 {a configuration without the bias keys fails} -body {
    lassign [bench -read [file join $cases good] -corner tt -config [file join $root tests cases config hand.tcl]] code output
    list $code [regexp {has no span, bias_m, rb_w, rb_l, rb_top, rb_cas, carry_sigma_lsb} $output] [regexp {dnl_lsb =} $output]
} -result {1 1 0}

test linearity-2.6 {a run outside signoff without its variables fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    lassign [bench] code output
    array set ::env $saved
    list $code [regexp {SIGNOFF_CORNER is not set} $output]
} -result {1 1}

# Run the bench on the schematic netlist as signoff does
proc run_corner {corner} {
    global root
    set process [dict get {tt tt ss ss ff ff ss_hot ss} $corner]
    set temp [dict get {tt 27 ss 27 ff 27 ss_hot 85} $corner]
    set passive [dict get {tt typical ss high ff low ss_hot high} $corner]
    set folder [file join [temporaryDirectory] linearity-$corner-[pid]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder header.spice] w]
    puts $channel [::avert::pdk::header [list process $process temp $temp res $passive cap $passive]]
    puts $channel ".option seed=1\n.temp $temp\n.param vdd=1.8"

    # Add the kit's cells, which signoff puts in the netlist it hands over
    puts $channel ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    close $channel
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $root build netlist trim8.spice]
    set ::env(SIGNOFF_SEED) ""
    lassign [bench] code output
    if {$code} {
        error "linearity bench at $corner failed: $output"
    }
    set figures [::avert::linearity::figures [::avert::linearity::plateaus $folder] \
        [::avert::linearity::settings [file join $root cfg trim8.tcl] $corner]]
    return [list $folder $figures]
}

set nominal [dict create]
foreach corner {tt ss ff ss_hot} {
    progress "bench at $corner on build/netlist/trim8.spice"
    dict set nominal $corner [run_corner $corner]
}

test linearity-3.1 {the transistor-level carries agree with the behavioural ones} -body {
    set figures [lindex [dict get $nominal tt] 1]
    progress [format "carry agreement at tt %.5f LSB" [dict get $figures carry_agree_lsb]]
    expr {[dict get $figures carry_agree_lsb] < 0.05}
} -result 1

test linearity-3.2 {the span matches 255 I_U R1 from the run's own operating point} -body {
    set figures [lindex [dict get $nominal tt] 1]
    set ratio [expr {[dict get $figures span_v] / [dict get $figures hand_span_v]}]
    progress [format "span %.6f V against hand %.6f V" [dict get $figures span_v] [dict get $figures hand_span_v]]
    expr {abs($ratio - 1) < 0.02}
} -result 1

test linearity-3.3 {the span stays within 6 % of its mean over the four corners} -body {
    set spans [lmap corner {tt ss ff ss_hot} {dict get [lindex [dict get $nominal $corner] 1] span_v}]
    set mean 0.0
    foreach span $spans {
        set mean [expr {$mean + $span / 4.0}]
    }
    set worst 0.0
    foreach span $spans {
        set worst [expr {max($worst, abs($span / $mean - 1))}]
    }
    progress [format "spans %s V, largest departure %.2f %%" $spans [expr {100 * $worst}]]
    expr {$worst < 0.06}
} -result 1

test linearity-3.4 {the supply current is the units, the reference and the decoder leakage} -body {
    # 38 units and a reference of bias_m units each draw I_U, and the decoder
    # leaks under 0.2 nA (doc/decoder.rst)
    set figures [lindex [dict get $nominal tt] 1]
    set hand [expr {(38 + 10) * [dict get $figures i_unit] * 1e6}]
    set measured [dict get $figures idd_ua]
    progress [format "supply %.5f uA against a hand sum of %.5f uA" $measured $hand]
    expr {abs($measured - $hand) < 0.005 * $hand}
} -result 1

test linearity-3.5 {a plateau equals a cold operating point with the HSPICE start-up} -body {
    progress "cold operating point at code 128 with signoff's start-up lines"
    set folder [file join [temporaryDirectory] linearity-cold-[pid]]
    file delete -force $folder
    file mkdir $folder
    set run [lindex [dict get $nominal tt] 0]
    set inputs {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend inputs "Vd$bit d$bit 0 [expr {128 >> $bit & 1 ? 1.8 : 0}]"
    }
    set deck "* cold operating point\n.include [file join $run header.spice]\n.include $::env(SIGNOFF_NETLIST)\n.option reltol=1e-6 vntol=1e-8 abstol=1e-14\nVDD vdd 0 1.8\n[join $inputs \n]\nXDUT d0 d1 d2 d3 d4 d5 d6 d7 out vdd 0 trim8\n.control\nop\nprint v(out)\n.endc\n.end\n"
    foreach {name text} [list .spiceinit $::avert::ngspice::init cold.sp $deck] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set here [pwd]
    cd $folder
    catch {exec ngspice -b cold.sp 2>@1} log
    cd $here
    if {![regexp {v\(out\) = (\S+)} $log -> cold]} {
        error "the cold operating point printed no v(out): $log"
    }
    set plateau [dict get [::avert::linearity::plateaus $run] 128 out]
    set difference [expr {abs($cold - $plateau) / 2.353e-3}]
    progress [format "plateau %.9f V, cold %.9f V, %.2g LSB apart" $plateau $cold $difference]
    expr {$difference < 0.001}
} -result 1

# Remove the scratch folders
foreach folder [glob -nocomplain -directory [temporaryDirectory] linearity-*-[pid]] {
    file delete -force $folder
}
cleanupTests
