# Linearity bench tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::linearity
package require avert::pdk
package require avert::rawfile
set cases [file join $root tests cases linearity]
set schematic [file join $root xschem trim8 trim8.sch]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [file join [temporaryDirectory] linearity]
file delete -force $scratch
file mkdir $scratch
set lines [dict get [::avert::linearity::nets $schematic 3 5] lines]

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

# Names of the printed figures
proc printed {output} {
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = \S+$} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Copy the recorded table into a case folder with some values changed
# Each change is {code column value}; a value of "" drops the code's row.
proc variant {name changes} {
    global cases scratch
    set plateaus [::avert::linearity::read_table [file join $cases good plateaus.txt]]
    foreach change $changes {
        lassign $change code column value
        if {$value eq ""} {
            dict unset plateaus $code
        } else {
            dict set plateaus $code values $column $value
        }
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    ::avert::linearity::write_table [file join $folder plateaus.txt] $plateaus
    return $folder
}

# Run the bench on a changed copy of the recorded table
proc judge {name changes} {
    bench -read [variant $name $changes] -corner tt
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

test linearity-1.7 {decoder line levels follow the thermometer and the fine bits} -body {
    list [::avert::linearity::level C1 7 3] [::avert::linearity::level C1 8 3] \
        [::avert::linearity::level CB1 8 3] [::avert::linearity::level C31 247 3] \
        [::avert::linearity::level C31 248 3] [::avert::linearity::level F2 2 3] \
        [::avert::linearity::level F2B 2 3] [::avert::linearity::level F4 3 3]
} -result {0 1 0 0 1 1 0 0}

test linearity-2.1 {a recorded run gives every figure} -body {
    progress "figures of a recorded tt run"
    lassign [bench -read [file join $cases good] -corner tt] code output
    list $code [printed $output]
} -result {0 {min_step_lsb dnl_lsb inl_lsb span_v idd_ua carry_ratio carry_agree_lsb hand_span_v plateaus_checked}}

test linearity-2.2 {a table without code 7 fails and prints no figure} -body {
    lassign [judge no_code7 {{7 out ""}}] code output
    list $code [regexp {no plateau for code 7} $output] [printed $output]
} -result {1 1 {}}

test linearity-2.3 {a value that is not a number fails} -body {
    lassign [judge not_a_number {{16 xdut.xlad.n2 nan}}] code output
    list $code [regexp {code 16: xdut.xlad.n2 is 'nan', not a number} $output] [printed $output]
} -result {1 1 {}}

test linearity-2.4 {a ladder node at 487 V fails, naming the code, the node and the value} -body {
    lassign [judge ladder {{8 xdut.xlad.n3 487.0}}] code output
    list $code [regexp {code 8: node xdut.xlad.n3 at 487 V} $output] [printed $output]
} -result {1 1 {}}

test linearity-2.5 {VB at -0.83 V fails while OUT is in range} -body {
    lassign [judge vb {{128 xdut.vb -0.83}}] code output
    list $code [regexp {code 128: node xdut.vb at -0.83 V} $output] [printed $output]
} -result {1 1 {}}

test linearity-2.6 {a supply current of -1.8 mA fails} -body {
    lassign [judge supply {{255 i(vdd) -1.8e-3}}] code output
    list $code [regexp {code 255: the supply current is -0.0018 A} $output] [printed $output]
} -result {1 1 {}}

test linearity-2.7 {a decoder line at mid-rail fails} -body {
    lassign [judge line {{127 xdut.c16 0.9}}] code output
    list $code [regexp {code 127: decoder line C16 at 0.9 V} $output] [printed $output]
} -result {1 1 {}}

test linearity-2.8 {values just inside every bound pass} -body {
    # VDD is 1.8 V in the recorded run, so the rails with margin are -0.1 V
    # and 1.9 V, the supply bound is 1 mA and a line may stray 0.18 V.
    lassign [judge inside {{8 xdut.xlad.n3 1.8999} {16 xdut.xbias.t5 -0.0999} {255 i(vdd) 0.9999e-3}
        {24 i(vdd) 1e-12} {127 xdut.c16 0.1799} {127 xdut.cb16 1.6201}}] code output
    list $code [llength [printed $output]]
} -result {0 9}

test linearity-2.9 {values just past every bound fail} -body {
    set result {}
    foreach {name change} {
        high {8 xdut.xlad.n3 1.9001}
        low {16 xdut.xbias.t5 -0.1001}
        supply_high {255 i(vdd) 1.0001e-3}
        supply_zero {24 i(vdd) 0}
        line_low {127 xdut.c16 0.1801}
        line_high {127 xdut.cb16 1.6199}
    } {
        lassign [judge past_$name [list $change]] code output
        lappend result $code [llength [printed $output]]
    }
    set result
} -result {1 0 1 0 1 0 1 0 1 0 1 0}

test linearity-2.10 {the worse of two nodes outside the rails is named in both orders} -body {
    lassign [judge worst_first {{8 xdut.xlad.n3 2.5} {8 xdut.xlad.n5 3.0}}] code first
    lassign [judge worst_second {{8 xdut.xlad.n3 3.0} {8 xdut.xlad.n5 2.5}}] code second
    list [regexp {node xdut.xlad.n5 at 3 V} $first] [regexp {node xdut.xlad.n3 at 3 V} $second]
} -result {1 1}

test linearity-2.11 {the worse of two decoder lines is named in both orders} -body {
    lassign [judge line_first {{127 xdut.c16 0.5} {127 xdut.c17 0.7}}] code first
    lassign [judge line_second {{127 xdut.c16 0.7} {127 xdut.c17 0.5}}] code second
    # At code 127 both lines are low, so the line at 0.7 V is the worse
    list [regexp {decoder line C17 at 0.7 V} $first] [regexp {decoder line C16 at 0.7 V} $second]
} -result {1 1}

test linearity-2.12 {a garbled table fails} -body {
    set folder [variant garbled {}]
    set channel [open [file join $folder plateaus.txt] a]
    puts $channel "300 sweep 1.0"
    close $channel
    lassign [bench -read $folder -corner tt] code output
    list $code [regexp {plateaus.txt:\d+: 3 values for} $output] [printed $output]
} -result {1 1 {}}

test linearity-2.13 {a table without a probed net fails, naming it} -body {
    set plateaus [::avert::linearity::read_table [file join $cases good plateaus.txt]]
    dict for {code plateau} $plateaus {
        dict unset plateaus $code values xdut.c5
    }
    set folder [file join $scratch no_line]
    file mkdir $folder
    ::avert::linearity::write_table [file join $folder plateaus.txt] $plateaus
    lassign [bench -read $folder -corner tt] code output
    list $code [regexp {has no value for xdut.c5} $output]
} -result {1 1}

test linearity-2.14 {a corner that the configuration lacks fails} -body {
    lassign [bench -read [file join $cases good] -corner nocorner] code output
    list $code [regexp {no carry_sigma_lsb at corner 'nocorner'} $output]
} -result {1 1}

test linearity-2.15 {a configuration without the bias keys fails} -body {
    lassign [bench -read [file join $cases good] -corner tt -config [file join $root tests cases config hand.tcl]] code output
    list $code [regexp {has no bits, fine, span, bias_m, rb_w, rb_l, rb_top, rb_cas, carry_sigma_lsb} $output] [printed $output]
} -result {1 1 {}}

test linearity-2.16 {a run outside signoff without its variables fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    lassign [bench] code output
    array set ::env $saved
    list $code [regexp {SIGNOFF_CORNER is not set} $output]
} -result {1 1}

test linearity-2.17 {a log of recovered Newton failures counts them} -body {
    ::avert::linearity::log_lines [file join $cases recovered sweep.log]
} -result 56

test linearity-2.17.1 {a fallback log with its initial solution table has no news} -body {
    ::avert::linearity::log_lines [file join $cases recovered fallback.log]
} -result 0

test linearity-2.17.2 {a sweep that stopped early is a known outcome, left to the fallback} -body {
    ::avert::linearity::log_lines [file join $cases aborted sweep.log]
} -result 6

test linearity-2.18 {a log with a line the bench does not know fails} -body {
    ::avert::linearity::log_lines [file join $cases unknown_line sweep.log]
} -returnCodes error -match glob -result {ngspice reported 'Error: unknown subckt: xdut trim9', which the bench does not know*}

test linearity-2.19 {a schematic label that the bench does not know fails} -body {
    set path [file join $scratch extra.sch]
    file copy -force $schematic $path
    set channel [open $path a]
    puts $channel "C {devices/lab_pin.sym} 0 0 0 0 {name=lx lab=TRIM}"
    close $channel
    ::avert::linearity::nets $path 3 5
} -returnCodes error -match glob -result {*labels the net TRIM, which the linearity bench does not know}

test linearity-2.20 {a schematic without a decoder line fails} -body {
    set path [file join $scratch short.sch]
    set channel [open $schematic r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all {lab=CB9\M} $text {lab=CB9X}]
    close $channel
    ::avert::linearity::nets $path 3 5
} -returnCodes error -match glob -result {*labels the net CB9X, which the linearity bench does not know}

# Write a model header for a corner, with mismatch where a seed is given
proc header {folder corner seed} {
    set process [dict get {tt tt ss ss ff ff ss_hot ss} $corner]
    set temp [dict get {tt 27 ss 27 ff 27 ss_hot 85} $corner]
    set passive [dict get {tt typical ss high ff low ss_hot high} $corner]
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts $channel [::avert::pdk::header [list process $process temp $temp res $passive cap $passive \
        mismatch [expr {$seed ne ""}]]]
    puts $channel ".option seed=[expr {$seed eq "" ? 1 : $seed}]\n.param vdd=1.8"

    # Add the kit's cells, which signoff puts in the netlist it hands over
    puts $channel ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    close $channel
    return $path
}

# Run the bench on a netlist as signoff does
proc live {name corner seed {netlist ""}} {
    global root scratch
    if {$netlist eq ""} {
        set netlist [file join $root build netlist trim8.spice]
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [header $folder $corner $seed]
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_SEED) $seed
    lassign [bench] code output
    return [list $code $output $folder]
}

# Figures and plateaus of a finished live run
proc finished {run corner} {
    global root lines
    lassign $run code output folder
    if {$code} {
        error "linearity bench at $corner failed: $output"
    }
    set plateaus [::avert::linearity::read_table [file join $folder plateaus.txt]]
    set figures [::avert::linearity::figures [::avert::linearity::plateau_points $plateaus] \
        [::avert::linearity::settings [file join $root cfg trim8.tcl] $corner]]
    return [dict create folder $folder output $output plateaus $plateaus figures $figures]
}

test linearity-3.1 {a netlist with a decoder line renamed fails, naming the net} -body {
    set path [file join $scratch renamed.spice]
    set channel [open [file join $root build netlist trim8.spice] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all {\mC5\M} $text C5X]
    close $channel
    lassign [live renamed tt "" $path] code output
    list $code [regexp {has no net C5 in trim8, which the bench probes} $output] [printed $output]
} -result {1 1 {}}

set nominal [dict create]
foreach corner {tt ss ff ss_hot} {
    progress "bench at $corner on build/netlist/trim8.spice"
    dict set nominal $corner [finished [live nominal-$corner $corner ""] $corner]
    progress [lindex [split [dict get $nominal $corner output] \n] end-2]
}

test linearity-3.2 {the transistor-level carries agree with the behavioural ones} -body {
    set figures [dict get $nominal tt figures]
    progress [format "carry agreement at tt %.5f LSB" [dict get $figures carry_agree_lsb]]
    expr {[dict get $figures carry_agree_lsb] < 0.05}
} -result 1

test linearity-3.3 {the span matches 255 I_U R1 from the run's own operating point} -body {
    set figures [dict get $nominal tt figures]
    set ratio [expr {[dict get $figures span_v] / [dict get $figures hand_span_v]}]
    progress [format "span %.6f V against hand %.6f V" [dict get $figures span_v] [dict get $figures hand_span_v]]
    expr {abs($ratio - 1) < 0.02}
} -result 1

test linearity-3.4 {the span stays within 6 % of its mean over the four corners} -body {
    set spans [lmap corner {tt ss ff ss_hot} {dict get $nominal $corner figures span_v}]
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

test linearity-3.5 {the supply current is the units, the reference and the decoder leakage} -body {
    # 38 units and a reference of bias_m units each draw I_U, and the decoder
    # leaks under 0.2 nA (doc/decoder.rst)
    set figures [dict get $nominal tt figures]
    set hand [expr {(38 + 10) * [dict get $figures i_unit] * 1e6}]
    set measured [dict get $figures idd_ua]
    progress [format "supply %.5f uA against a hand sum of %.5f uA" $measured $hand]
    expr {abs($measured - $hand) < 0.005 * $hand}
} -result 1

# Solve codes by cold operating points under signoff's start-up lines
# Returns a dict from code to the checked values of the operating point.
proc cold {name run corner codes} {
    global root scratch lines
    set folders {}
    foreach code $codes {
        set folder [file join $scratch $name-$code]
        set deck [list "* cold operating point at code $code" \
            ".include [file join [dict get $run folder] header.spice]" \
            ".include [file join $root build netlist trim8.spice]" \
            ".option reltol=1e-6 vntol=1e-8 abstol=1e-14" \
            "Vsupply supply 0 {vdd}" "Vdd supply vdd 0"]
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend deck "Vd$bit d$bit 0 {vdd*[expr {($code >> $bit) & 1}]}"
        }
        lappend deck "XDUT d0 d1 d2 d3 d4 d5 d6 d7 out vdd 0 trim8" \
            {*}[::avert::linearity::lone_resistors [::avert::linearity::settings [file join $root cfg trim8.tcl] $corner]] \
            .control op "set filetype=binary" "write run.raw" .endc .end
        ::avert::ngspice::prepare $folder "[join $deck \n]\n"
        lappend folders $folder
    }
    set results [::avert::ngspice::run_all $folders [llength $folders] ::avert::linearity::quiet]
    set solved [dict create]
    foreach code $codes folder $folders {
        if {[dict get $results $folder status] ne "ok"} {
            error "cold operating point at code $code failed: [dict get $results $folder message]"
        }
        set raw [::avert::rawfile::read [file join $folder run.raw]]
        dict set raw kept [::avert::linearity::kept $raw]
        set values [::avert::linearity::point_values $raw 0]
        set problem [::avert::linearity::check $code $values $lines 3]
        if {$problem ne ""} {
            error "cold operating point: $problem"
        }
        dict set solved $code $values
    }
    return $solved
}

test linearity-3.6 {a plateau equals a cold operating point with the HSPICE start-up at tt} -body {
    progress "cold operating point at code 128 with signoff's start-up lines"
    set point [dict get [cold cold-tt [dict get $nominal tt] tt 128] 128]
    set plateau [dict get $nominal tt plateaus 128 values out]
    set difference [expr {abs([dict get $point out] - $plateau)}]
    progress [format "plateau %.9f V, cold %.9f V, %.3g uV apart" $plateau [dict get $point out] [expr {1e6 * $difference}]]
    expr {$difference < 1e-6}
} -result 1

# An ff mismatch sample whose sweep finishes
set sample [finished [live sample-ff ff 3] ff]
progress "ff sample 3: [lindex [split [dict get $sample output] \n] end-2]"

test linearity-3.7 {three plateaus of an ff mismatch sample equal cold operating points, which pass the checks} -body {
    set codes {0 127 255}
    progress "cold operating points at codes [join $codes {, }] of ff sample 3"
    set points [cold cold-ff $sample ff $codes]
    set worst 0.0
    foreach code $codes {
        set difference [expr {abs([dict get $points $code out] - [dict get $sample plateaus $code values out])}]
        progress [format "code %d: %.3g uV apart" $code [expr {1e6 * $difference}]]
        set worst [expr {max($worst, $difference)}]
    }
    list [dict get $sample plateaus 127 method] [expr {$worst < 1e-6}]
} -result {sweep 1}

# Solve every code of a live run's sample by the bench's sweep
proc every_code {run corner visit} {
    global root lines
    set folder [file join [dict get $run folder] every]
    file mkdir $folder
    set netlist [file join $root build netlist trim8.spice]
    set settings [::avert::linearity::settings [file join $root cfg trim8.tcl] $corner]
    set ports [dict get [::avert::linearity::subckt $netlist trim8] ports]
    set solved [::avert::linearity::solve $folder [file join [dict get $run folder] header.spice] \
        $netlist $settings $ports $lines $visit]
    return [lmap code $visit {dict get $solved plateaus $code values out}]
}

# Largest step difference of two transfers, in the LSB of the first
proc step_difference {first second} {
    set lsb [dict get [::avert::linearity::measures $first] lsb]
    set worst 0.0
    for {set code 0} {$code < [llength $first] - 1} {incr code} {
        set a [expr {[lindex $first $code] - [lindex $first $code+1]}]
        set b [expr {[lindex $second $code] - [lindex $second $code+1]}]
        set worst [expr {max($worst, abs($a - $b) / $lsb)}]
    }
    return $worst
}

# A tt mismatch sample, and all 256 of its codes at transistor level
set every {}
for {set code 0} {$code < 256} {incr code} {
    lappend every $code
}
set sample_tt [finished [live sample-tt tt 5] tt]
progress "sweeping all 256 codes of tt sample 5"
set full [every_code $sample_tt tt $every]
set out [dict create]
dict for {code plateau} [dict get $sample_tt plateaus] {
    dict set out $code [dict get $plateau values out]
}
lassign [::avert::linearity::weights $out] fine_weights coarse_weights
set built [::avert::linearity::transfer [dict get $out 0] $fine_weights $coarse_weights]

test linearity-3.8 {the behavioural DNL and INL match all 256 codes at transistor level} -body {
    set a [::avert::linearity::measures $full]
    set b [::avert::linearity::measures $built]
    progress [format "DNL %.5f against %.5f, INL %.5f against %.5f LSB, largest step difference %.5f LSB" \
        [dict get $a dnl_lsb] [dict get $b dnl_lsb] [dict get $a inl_lsb] [dict get $b inl_lsb] \
        [step_difference $full $built]]
    list [expr {abs([dict get $a dnl_lsb] - [dict get $b dnl_lsb]) < 0.01}] \
        [expr {abs([dict get $a inl_lsb] - [dict get $b inl_lsb]) < 0.01}] \
        [expr {[step_difference $full $built] < 0.01}]
} -result {1 1 1}

test linearity-3.9 {the comparison catches a swapped fine weight and a coarse weight of the wrong sense} -body {
    set swapped [::avert::linearity::transfer [dict get $out 0] \
        [list [lindex $fine_weights 1] [lindex $fine_weights 0] [lindex $fine_weights 2]] $coarse_weights]
    set reversed [::avert::linearity::transfer [dict get $out 0] $fine_weights \
        [lreplace $coarse_weights 15 15 [expr {-[lindex $coarse_weights 15]}]]]
    list [expr {[step_difference $full $swapped] > 0.01}] [expr {[step_difference $full $reversed] > 0.01}]
} -result {1 1}

# Run the bench from a copy of the project with a test patch applied
proc patched {name patch corner seed} {
    global root scratch
    set copy [file join $scratch $name-root]
    file delete -force $copy
    file mkdir [file join $copy xschem]
    foreach part {benches lib cfg} {
        file copy [file join $root $part] [file join $copy $part]
    }
    file copy [file join $root xschem trim8] [file join $copy xschem trim8]
    exec patch -d $copy -p1 -i [file join $root tests faults $patch]
    set saved $root
    set root $copy
    try {
        set run [live $name $corner $seed [file join $saved build netlist trim8.spice]]
    } finally {
        set root $saved
    }
    return $run
}

# Read OUT at the end of each plateau of a whole-run transient
# Backward Euler with a loose truncation bound starts from a supply ramp,
# gives code 0 200 us for the bias to start and every other code 100 us,
# and switches the inputs in 20 ns.
proc whole_run {name run corner visit} {
    global root scratch
    set folder [file join $scratch $name]
    set first 200e-6
    set plateau 100e-6
    set deck [list "* trim8 whole-run transient over [llength $visit] codes" \
        ".include [file join [dict get $run folder] header.spice]" \
        ".include [file join $root build netlist trim8.spice]" \
        ".option reltol=1e-6 vntol=1e-8 abstol=1e-14 klu method=gear maxord=1 trtol=1000" \
        "Vsupply supply 0 pwl(0 0 10u {vdd})" "Vdd supply vdd 0"]
    set ends {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend deck "Vd$bit d$bit 0 pwl([step_pairs $visit $bit $first $plateau])"
    }
    set time $first
    foreach code $visit {
        lappend ends $time
        set time [expr {$time + $plateau}]
    }
    # Keep the bench's lone resistors, because ngspice draws the mismatch of
    # every instance from one stream and another set of instances gives the
    # block another sample.
    lappend deck "XDUT d0 d1 d2 d3 d4 d5 d6 d7 out vdd 0 trim8" \
        {*}[::avert::linearity::lone_resistors [::avert::linearity::settings [file join $root cfg trim8.tcl] $corner]] \
        .save\ v(out) \
        .control "tran 100n [format %.9g [lindex $ends end]] 0 10u uic" "set filetype=binary" \
        "write run.raw" .endc .end
    ::avert::ngspice::prepare $folder "[join $deck \n]\n"
    set results [::avert::ngspice::run_all [list $folder] 1 ::avert::linearity::quiet]
    if {[dict get $results $folder status] ne "ok"} {
        error "whole-run transient failed: [dict get $results $folder message]"
    }
    progress [format "whole-run transient took %.1f s of CPU" [dict get $results $folder cpu]]
    set raw [::avert::rawfile::read [file join $folder run.raw]]
    set time [::avert::rawfile::index $raw time]
    set out [::avert::rawfile::index $raw out]
    set result [dict create]
    set point 0
    foreach code $visit end $ends {
        while {$point + 1 < [dict get $raw points]
               && [::avert::rawfile::value $raw [expr {$point + 1}] $time] <= $end + 1e-12} {
            incr point
        }
        dict set result $code [::avert::rawfile::value $raw $point $out]
    }
    return $result
}

# Corners of one input's waveform, each edge 20 ns after its plateau ends
proc step_pairs {visit bit first plateau} {
    set level [expr {([lindex $visit 0] >> $bit) & 1}]
    set pairs [list 0 "{vdd*$level}"]
    set time $first
    foreach code [lrange $visit 1 end] {
        set next [expr {($code >> $bit) & 1}]
        if {$next != $level} {
            lappend pairs [format %.9g $time] "{vdd*$level}" [format %.9g [expr {$time + 20e-9}]] "{vdd*$next}"
            set level $next
        }
        set time [expr {$time + $plateau}]
    }
    return [join $pairs]
}

# ff sample 4 by the bench, and again with the sweep of the first bench
set sample_ff4 [finished [live sample-ff4 ff 4] ff]
progress "ff sample 4 with the one-step sweep of tests/faults/linearity_one_step.patch"
set forced [patched forced-ff4 linearity_one_step.patch ff 4]
progress [lindex [split [lindex $forced 1] \n] end-2]

test linearity-3.10 {the fallback solves a refused plateau of ff sample 4, in agreement with the sweep and a whole-run transient} -body {
    set fallback [finished $forced ff]
    set methods [lmap code [::avert::linearity::codes] {dict get $fallback plateaus $code method}]
    set swept [dict create]
    set worst_sweep 0.0
    foreach code [::avert::linearity::codes] {
        set a [dict get $fallback plateaus $code values out]
        dict set swept $code $a
        set worst_sweep [expr {max($worst_sweep, abs($a - [dict get $sample_ff4 plateaus $code values out]))}]
    }
    progress "whole-run transient of ff sample 4 over 67 codes"
    set reference [whole_run whole-ff4 $sample_ff4 ff [::avert::linearity::codes]]
    set worst_transient 0.0
    foreach code [::avert::linearity::codes] {
        set worst_transient [expr {max($worst_transient, abs([dict get $swept $code] - [dict get $reference $code]))}]
    }
    set solved [lmap code [::avert::linearity::codes] method $methods {
        if {$method ne "transient"} continue
        set code
    }]
    progress [format "fallback codes %s; largest difference %.3g uV from the bench's sweep, %.3g uV from the whole-run transient" \
        $solved [expr {1e6 * $worst_sweep}] [expr {1e6 * $worst_transient}]]
    list [regexp {the sweep refused code 248 } [dict get $fallback output]] [expr {"transient" in $methods}] \
        [expr {$worst_sweep < 1e-6}] [expr {$worst_transient < 1e-6}]
} -result {1 1 1 1}

test linearity-3.11 {the cold fallback from a supply ramp reaches the plateau of code 0} -body {
    set netlist [file join $root build netlist trim8.spice]
    set settings [::avert::linearity::settings [file join $root cfg trim8.tcl] tt]
    set ports [dict get [::avert::linearity::subckt $netlist trim8] ports]
    set run [::avert::linearity::simulate [file join $scratch cold-ramp] \
        [::avert::linearity::transient_deck [file join [dict get $nominal tt folder] header.spice] $netlist \
             $settings $ports "" 0]]
    set raw [dict get $run raw]
    set values [::avert::linearity::point_values $raw [expr {[dict get $raw points] - 1}]]
    set difference [expr {abs([dict get $values out] - [dict get $nominal tt plateaus 0 values out])}]
    progress [format "cold fallback %.1f s of CPU, %.3g uV from the plateau" [dict get $run cpu] [expr {1e6 * $difference}]]
    list [::avert::linearity::check 0 $values $lines 3] [expr {$difference < 1e-6}]
} -result {{} 1}

cleanupTests
