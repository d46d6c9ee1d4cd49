# Settling bench tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::settling
package require avert::linearity
package require avert::pdk
set cases [file join $root tests cases settling]
set schematic [file join $root xschem trim8 trim8.sch]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [file join [temporaryDirectory] settling]
file delete -force $scratch
file mkdir $scratch
set lines [dict get [::avert::linearity::nets $schematic 3 5] lines]

# Every figure that a run prints, and those of a recorded run
set every [list settle_us settle_up_us settle_down_us glitch_lsb glitch_up_lsb glitch_down_lsb lsb_mv tau_us \
    hand_settle_us cpu_s fallback_codes]
set recorded_figures [lsearch -all -inline -not -exact $every cpu_s]

# Report one step
proc progress {message} {
    puts "settling: $message"
    flush stdout
}

# Run the bench script and return its exit code and output
proc bench {args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root benches settling.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# Printed figures of an output, as a dict
proc printed {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# The LSB, the step and the plateaus of OUT of the recorded table
set plateaus [::avert::linearity::read_table [file join $cases plateaus.txt]]
foreach code {0 127 128 255} {
    set out($code) [dict get $plateaus $code values out]
}
set lsb [expr {($out(0) - $out(255)) / 255.0}]
set step [expr {($out(127) - $out(128)) / $lsb}]
lassign [::avert::settling::edges] up down stop

# One window of a hand-made trace, as extract takes it: pairs, edge, final
# value and LSB
proc window_of {name direction} {
    global cases up down stop out lsb
    set pairs [::avert::settling::read_wave [file join $cases $name.txt]]
    if {$direction eq "up"} {
        return [list [::avert::settling::window $pairs $up $down] $up $out(128) $lsb]
    }
    return [list [::avert::settling::window $pairs $down $stop] $down $out(127) $lsb]
}

# Settle time (us, rounded to 0.1 ns) and glitch (LSB) of a window
proc extracted {name direction} {
    set measured [::avert::settling::extract {*}[window_of $name $direction]]
    return [list [format %.4f [expr {[dict get $measured settle] * 1e6}]] [format %.4f [dict get $measured glitch]]]
}

# Run the bench on a hand-made trace beside the recorded plateaus
proc recorded {name {trace ""}} {
    global cases scratch
    set folder [file join $scratch read-$name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases plateaus.txt] $folder
    if {$trace ne "none"} {
        file copy [file join $cases [expr {$trace eq "" ? $name : $trace}].txt] [file join $folder waveform.txt]
    }
    return $folder
}

# Hand settle time of an exponential from the step into the band (us)
proc hand {tau} {
    global step
    return [expr {$tau * log($step / 0.5)}]
}

test settling-1.1 {a clean exponential step settles at tau ln(step / 0.5 LSB) each way} -body {
    progress "extraction on hand-made traces"
    lassign [extracted clean up] rising glitch_up
    lassign [extracted clean down] falling glitch_down
    progress [format "clean trace: %.4f us up against %.4f us by hand, %.4f us down against %.4f us" \
        $rising [hand 0.30] $falling [hand 0.32]]
    # Linear interpolation over 20 ns samples of a 0.3 us exponential lands
    # about 0.2 ns late; the glitch of a clean step is the step
    list [expr {abs($rising - [hand 0.30]) < 0.001}] [expr {abs($falling - [hand 0.32]) < 0.001}] \
        [expr {abs($glitch_up - $step) < 1e-4}] [expr {abs($glitch_down - $step) < 1e-4}]
} -result {1 1 1 1}

test settling-1.2 {the crossing back into the band is interpolated between the two samples} -body {
    # LSB 1, final 0: out at +1 (or -1, or +1 then -0.25) until t = 3, in
    # the band from t = 4
    set results {}
    foreach after {0.0 0.0 -0.25} before {1.0 -1.0 1.0} {
        set pairs {}
        for {set t 0} {$t < 24} {incr t} {
            lappend pairs [expr {double($t)}] [expr {$t <= 3 ? $before : $after}]
        }
        set measured [::avert::settling::extract $pairs 0.0 0.0 1.0]
        lappend results [dict get $measured settle] [dict get $measured glitch]
    }
    set results
} -result {3.5 1.0 3.5 1.0 3.4 1.0}

test settling-1.3 {a trace that leaves the band late is measured from its last entry} -body {
    # 0.8 LSB at 10.2 us, inside by 10.4 us: 10.2 + 0.2 x 0.3 / 0.8 = 10.275 us
    lindex [extracted late up] 0
} -result 10.2750

test settling-1.4 {a trace that never settles fails} -body {
    ::avert::settling::extract {*}[window_of never up]
} -returnCodes error -match glob -result {has not settled: the last sample, at 3.2e-05 s, lies 0.8 LSB from the final value, outside ±0.5 LSB}

test settling-1.5 {a trace that ends 0.49 LSB out passes and one that ends 0.51 LSB out fails} -body {
    set inside [extracted ends_inside down]
    set outside [catch {::avert::settling::extract {*}[window_of ends_outside down]} message]
    list [expr {[lindex $inside 0] == [lindex [extracted clean down] 0]}] $outside \
        [string match {has not settled: * 0.51 LSB *} $message]
} -result {1 1 1}

test settling-1.6 {a window with too few samples fails} -body {
    lassign [window_of clean up] pairs edge final
    ::avert::settling::extract [lrange $pairs 0 37] $edge $final $lsb
} -returnCodes error -result {the window holds 19 samples, fewer than 20}

test settling-1.7 {a value that is not a number fails} -body {
    lassign [window_of clean up] pairs edge final
    ::avert::settling::extract [lreplace $pairs 21 21 nan] $edge $final $lsb
} -returnCodes error -match glob -result {sample 10 at * s: the value 'nan' is not a number}

test settling-1.8 {a trace that never leaves the band settles at once} -body {
    set pairs {}
    for {set t 0} {$t < 30} {incr t} {
        lappend pairs [expr {double($t)}] 0.2
    }
    ::avert::settling::extract $pairs 0.0 0.0 1.0
} -result {settle 0.0 glitch 0.2}

test settling-1.9 {a trace with no sample in a window fails} -body {
    ::avert::settling::window {0.0 1.5 1e-6 1.5} $down $stop
} -returnCodes error -result {the trace holds no sample from 3.2e-05 s to the window's end at 6.2e-05 s}

test settling-2.1 {a recorded clean trace gives every figure but the CPU} -body {
    progress "figures of hand-made traces through the bench"
    lassign [bench -read [recorded clean] -corner tt] code output
    set figures [printed $output]
    list $code [dict keys $figures] \
        [expr {abs([dict get $figures settle_up_us] - [hand 0.30]) < 0.001}] \
        [expr {abs([dict get $figures settle_down_us] - [hand 0.32]) < 0.001}] \
        [expr {[dict get $figures settle_us] == [dict get $figures settle_down_us]}]
} -result [list 0 $recorded_figures 1 1 1]

test settling-2.2 {the late re-entry gives the settle time through the bench} -body {
    lassign [bench -read [recorded late] -corner tt] code output
    set figures [printed $output]
    list $code [dict get $figures settle_us] [dict get $figures settle_up_us]
} -result {0 10.275 10.275}

test settling-2.3 {a trace that never settles exits non-zero and prints no figure} -body {
    lassign [bench -read [recorded never] -corner tt] code output
    progress "never: [string trim $output]"
    list $code [regexp {^settling: the step up from 127 to 128: has not settled} $output] [printed $output]
} -result {1 1 {}}

test settling-2.4 {the worse direction is reported in both orders} -body {
    set results {}
    foreach name {up_slower down_slower} {
        lassign [bench -read [recorded $name] -corner tt] code output
        set figures [printed $output]
        progress [format "%s: settle %.4f us up, %.4f us down, glitch %.3f up, %.3f down, reported %.4f us and %.3f LSB" \
            $name {*}[lmap key {settle_up_us settle_down_us glitch_up_lsb glitch_down_lsb settle_us glitch_lsb} {
                dict get $figures $key
            }]]
        set worse [expr {$name eq "up_slower" ? "up" : "down"}]
        lappend results $code [expr {[dict get $figures settle_us] == [dict get $figures settle_${worse}_us]}] \
            [expr {abs([dict get $figures settle_us] - [hand 0.50]) < 0.001}] \
            [expr {[dict get $figures settle_us] > [dict get $figures settle_[expr {$worse eq "up" ? "down" : "up"}]_us]}] \
            [dict get $figures glitch_lsb] [dict get $figures glitch_${worse}_lsb]
    }
    set results
} -result {0 1 1 1 1.6 1.6 0 1 1 1 1.6 1.6}

test settling-2.5 {a trace that ends inside the band but 0.3 LSB from the plateau fails} -body {
    lassign [bench -read [recorded offset] -corner tt] code output
    list $code [regexp {the step down from 128 to 127 ends at \S+ V, 0.3 LSB from the plateau of 127 at \S+ V, more than 0.1 LSB} $output] \
        [printed $output]
} -result {1 1 {}}

test settling-2.6 {a missing trace fails} -body {
    lassign [bench -read [recorded missing none] -corner tt] code output
    list $code [regexp {settling: no trace \S+/waveform.txt} $output] [printed $output]
} -result {1 1 {}}

test settling-2.7 {a garbled trace fails, naming the line} -body {
    lassign [bench -read [recorded garbled] -corner tt] code output
    list $code [regexp {waveform.txt:57: 3 values, expected a time and OUT} $output] [printed $output]
} -result {1 1 {}}

test settling-2.8 {a recorded plateau that fails the linearity checks fails} -body {
    set folder [recorded midrail clean]
    set table [::avert::linearity::read_table [file join $folder plateaus.txt]]
    dict set table 128 values xdut.c16 0.9
    ::avert::settling::write_table [file join $folder plateaus.txt] $table
    lassign [bench -read $folder -corner tt] code output
    list $code [regexp {code 128: decoder line C16 at 0.9 V} $output] [printed $output]
} -result {1 1 {}}

test settling-2.9 {the deck steps the inputs from 127 to 128 and back from the plateau of 127} -body {
    set settings [::avert::linearity::settings [file join $root cfg trim8.tcl] tt]
    set ports {d0 d1 d2 d3 d4 d5 d6 d7 out vdd vss}
    set text [::avert::settling::deck header.spice trim8.spice $settings $ports \
        [dict create code 127 values [dict get $plateaus 127 values]]]
    set deck [split $text \n]
    list [expr {".option reltol=1e-4 vntol=1e-8 abstol=1e-14 klu method=gear" in $deck}] \
        [expr {"Vd7 d7 0 pwl(0 {vdd*0} 2e-06 {vdd*0} 2.001e-06 {vdd*1} 3.2e-05 {vdd*1} 3.2001e-05 {vdd*0})" in $deck}] \
        [expr {"Vd0 d0 0 pwl(0 {vdd*1} 2e-06 {vdd*1} 2.001e-06 {vdd*0} 3.2e-05 {vdd*0} 3.2001e-05 {vdd*1})" in $deck}] \
        [expr {"XDUT d0 d1 d2 d3 d4 d5 d6 d7 out vdd 0 trim8" in $deck}] [expr {"Cload out 0 1e-12" in $deck}] \
        [expr {".ic v(out)=[dict get $plateaus 127 values out]" in $deck}] [expr {"tran 1e-08 6.2e-05 0 1e-07" in $deck}] \
        [catch {::avert::settling::deck h n $settings $ports [dict create code 128 values {}]}]
} -result {1 1 1 1 1 1 1 1}

test settling-2.10 {a trace cut at 40 us, in the second window, fails and prints no figure} -body {
    lassign [bench -read [recorded cut] -corner tt] code output
    list $code [regexp {^settling: the trace stops at 4e-05 s, short of the window's end at 6.2e-05 s$} $output] \
        [printed $output]
} -result {1 1 {}}

test settling-2.11 {a trace may stop 29 ns before the window's end but not 31 ns} -body {
    # The last sample must lie within 0.1 % of the 30 us window of its end
    lassign [bench -read [recorded short_inside] -corner tt] inside_code inside
    lassign [bench -read [recorded short_past] -corner tt] past_code past
    lassign [bench -read [recorded clean] -corner tt] clean_code clean
    list $inside_code [expr {[dict get [printed $inside] settle_us] == [dict get [printed $clean] settle_us]}] \
        $past_code [regexp {the trace stops at 6.1969e-05 s, short of the window's end at 6.2e-05 s} $past] \
        [printed $past]
} -result {0 1 1 1 {}}

test settling-2.12 {a trace that ends 0.09 LSB from its plateau passes and one 0.11 LSB away fails} -body {
    lassign [bench -read [recorded offset_inside] -corner tt] inside_code inside
    lassign [bench -read [recorded offset_past] -corner tt] past_code past
    list $inside_code [llength [dict keys [printed $inside]]] $past_code \
        [regexp {the step down from 128 to 127 ends at \S+ V, 0.11 LSB from the plateau of 127 at \S+ V, more than 0.1 LSB} $past] \
        [printed $past]
} -result [list 0 [llength $recorded_figures] 1 1 {}]

# Write a model header for a corner, as tests/linearity.test does
proc header {folder corner} {
    set process [dict get {tt tt ss ss ff ff ss_hot ss} $corner]
    set temp [dict get {tt 27 ss 27 ff 27 ss_hot 85} $corner]
    set passive [dict get {tt typical ss high ff low ss_hot high} $corner]
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts $channel [::avert::pdk::header [list process $process temp $temp res $passive cap $passive mismatch 0]]
    puts $channel ".option seed=1\n.param vdd=1.8"

    # Add the kit's cells, which signoff puts in the netlist it hands over
    puts $channel ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    close $channel
    return $path
}

# Run the bench on a netlist as signoff does
proc live {name corner {netlist ""}} {
    global root scratch
    if {$netlist eq ""} {
        set netlist [file join $root build netlist trim8.spice]
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [header $folder $corner]
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_SEED) ""
    lassign [bench] code output
    return [list $code $output $folder]
}

if {![file exists [file join $root build netlist trim8.spice]]} {
    progress "building the netlists (make netlist)"
    exec make -C $root netlist >@stdout 2>@stderr
}

source [file join $root tests standin.tcl]

# Run the bench with the stand-in ngspice replaying a recorded trace
# The sweep's rawfile holds the four plateaus of plateaus.txt, and the
# transient's holds the hand-made trace of OUT with every other node at the
# plateau of 128 inside the first window and of 127 outside it. changes are
# node and value pairs at the sample of a given time (s).
proc replayed {name trace {time ""} {changes {}}} {
    global root scratch cases plateaus up down
    set case [::standin::case [file join $scratch standin-$name]]
    set names [dict keys [dict get $plateaus 0 values]]
    set rows {}
    foreach code {0 127 128 255} {
        lappend rows [concat $code $code [dict values [dict get $plateaus $code values]]]
    }
    ::standin::rawfile [file join $case sweep.raw] "$name sweep, written by tests/settling.test" \
        "DC transfer characteristic" [concat sweep mark $names] $rows

    set rows {}
    foreach {t value} [::avert::settling::read_wave [file join $cases $trace.txt]] {
        set code [expr {$t > $up + 1e-12 && $t <= $down + 1e-12 ? 128 : 127}]
        set values [dict get $plateaus $code values]
        dict set values out $value
        if {$time ne "" && abs($t - $time) < 1e-12} {
            set values [dict merge $values $changes]
        }
        lappend rows [concat $t [dict values $values]]
    }
    ::standin::rawfile [file join $case transient.raw] "$name transient, written by tests/settling.test" \
        "Transient Analysis" [concat time $names] $rows

    ::standin::bench $case [file join $root benches settling.tcl] [file join $root build netlist trim8.spice]
}

test settling-4.1 {a replayed clean trace gives the figures of the -read path} -body {
    progress "transients replayed by the stand-in ngspice of tests/cases/standin"
    lassign [replayed clean clean] code output calls
    set live [dict remove [printed $output] cpu_s]
    set read [printed [lindex [bench -read [recorded clean] -corner tt] 1]]
    list $code $calls [expr {$live eq $read}] [dict keys $live]
} -result [list 0 {sweep transient} 1 $recorded_figures]

test settling-4.2 {a replayed transient cut at 40 us fails on the window's end} -body {
    lassign [replayed cut cut] code output calls
    list $code [regexp {settling: the trace stops at 4e-05 s, short of the window's end at 6.2e-05 s} $output] \
        [printed $output] $calls
} -result {1 1 {} {sweep transient}}

test settling-4.3 {a replayed transient whose first window ends off its plateau fails the end-point check} -body {
    lassign [replayed end_line clean $down {xdut.c16 0.9}] code output calls
    progress "end_line: [regsub {^settling: } [lindex [split $output \n] end] {}]"
    list $code [regexp {settling: the end point of the step up at 3.2e-05 s fails the plateau checks: code 128: decoder line C16 at 0.9 V, more than 10 % of VDD from the VDD rail} $output] \
        [printed $output] $calls
} -result {1 1 {} {sweep transient}}

test settling-4.4 {a replayed transient whose second window ends outside the rails fails the end-point check} -body {
    lassign [replayed end_rail clean $stop {xdut.vb 2.5}] code output calls
    list $code [regexp {settling: the end point of the step down at 6.2e-05 s fails the plateau checks: code 127: node xdut.vb at 2.5 V} $output] \
        [printed $output] $calls
} -result {1 1 {} {sweep transient}}

test settling-3.1 {a netlist with a decoder line renamed fails, naming the net} -body {
    set path [file join $scratch renamed.spice]
    set channel [open [file join $root build netlist trim8.spice] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all {\mC5\M} $text C5X]
    close $channel
    lassign [live renamed tt $path] code output
    list $code [regexp {has no net C5 in trim8, which the bench probes} $output] [printed $output]
} -result {1 1 {}}

test settling-3.2 {a run outside signoff without its variables fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    lassign [bench] code output
    array set ::env $saved
    list $code [regexp {^settling: SIGNOFF_CORNER is not set} $output] [printed $output]
} -result {1 1 {}}

progress "bench at tt on build/netlist/trim8.spice"
lassign [live nominal-tt tt] nominal_code nominal_output nominal_folder
set nominal [printed $nominal_output]
puts $nominal_output
flush stdout

test settling-3.3 {both directions settle within 15 % of the hand time constant's figure} -body {
    set hand_settle [dict get $nominal hand_settle_us]
    progress [format "tt: settle %.4f us up, %.4f us down, hand %.4f us (tau %.4f us)" \
        [dict get $nominal settle_up_us] [dict get $nominal settle_down_us] $hand_settle [dict get $nominal tau_us]]
    list $nominal_code [dict keys $nominal] \
        [expr {abs([dict get $nominal settle_up_us] / $hand_settle - 1) < 0.15}] \
        [expr {abs([dict get $nominal settle_down_us] / $hand_settle - 1) < 0.15}]
} -result [list 0 $every 1 1]

test settling-3.4 {the transient ends each window on the DC plateau of its code} -body {
    set table [::avert::linearity::read_table [file join $nominal_folder plateaus.txt]]
    set pairs [::avert::settling::read_wave [file join $nominal_folder waveform.txt]]
    set a [lindex [::avert::settling::window $pairs $up $down] end]
    set b [lindex $pairs end]
    set differences [list [expr {abs($a - [dict get $table 128 values out])}] [expr {abs($b - [dict get $table 127 values out])}]]
    progress [format "window ends %.3g V and %.3g V from the plateaus of 128 and 127" {*}$differences]
    lmap difference $differences {expr {$difference < 1e-6}}
} -result {1 1}

test settling-3.5 {a 4 pF load settles about four times slower} -body {
    # The bench's own deck, with the load changed in a test copy of its text
    set settings [::avert::linearity::settings [file join $root cfg trim8.tcl] tt]
    set netlist [file join $root build netlist trim8.spice]
    set ports [dict get [::avert::linearity::subckt $netlist trim8] ports]
    set table [::avert::linearity::read_table [file join $nominal_folder plateaus.txt]]
    set text [::avert::settling::deck [file join $nominal_folder header.spice] $netlist $settings $ports \
        [dict create code 127 values [dict get $table 127 values]]]
    set changed [regsub -all -line {^Cload out 0 1e-12$} $text {Cload out 0 4e-12} text]
    progress "tt with 4 pF on OUT"
    set run [::avert::linearity::simulate [file join $scratch load-4p] $text]
    set pairs [::avert::settling::checked_trace [dict get $run raw] $lines 3]
    set figures [::avert::settling::figures $pairs [::avert::linearity::plateau_points $table] $settings]
    set ratios [lmap name {settle_up_us settle_down_us} {
        expr {[dict get $figures $name] / [dict get $nominal $name]}
    }]
    progress [format "4 pF: settle %.4f us up, %.4f us down, %.2f and %.2f times the 1 pF figures, %.1f s of CPU" \
        [dict get $figures settle_up_us] [dict get $figures settle_down_us] {*}$ratios [dict get $run cpu]]
    list $changed {*}[lmap ratio $ratios {expr {$ratio > 3.4 && $ratio < 4.6}}]
} -result {1 1 1}

cleanupTests
