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

# Make a copy of the project with a test patch applied
proc patched_copy {name patch} {
    global root scratch
    set copy [file join $scratch $name-root]
    file delete -force $copy
    file mkdir [file join $copy xschem]
    foreach part {benches lib cfg} {
        file copy [file join $root $part] [file join $copy $part]
    }
    file copy [file join $root xschem trim8] [file join $copy xschem trim8]
    exec patch -d $copy -p1 -i [file join $root tests faults $patch]
    return $copy
}

# The configuration with a carry sigma of 0.2 LSB at every corner
set sigma_config [file join $scratch sigma.tcl]
set channel [open [file join $root cfg trim8.tcl] r]
set text [read $channel]
close $channel
if {![regsub -line {^carry_sigma_lsb .*$} $text "carry_sigma_lsb {tt 0.2 ss 0.2 ff 0.2 ss_hot 0.2}" text]} {
    error "cfg/trim8.tcl has no carry_sigma_lsb line"
}
set channel [open $sigma_config w]
puts -nonewline $channel $text
close $channel
set sigma_settings [::avert::linearity::settings $sigma_config tt]

# The recorded table with OUT from a hand-built case of tests/cases/linearity/hand
# The other columns stay those of the recorded tt run, so every plateau
# check still passes.
proc hand_case {name} {
    global cases scratch
    set path [file join $cases hand $name.txt]
    set channel [open $path r]
    set rows [lsearch -all -inline -not -regexp [split [string trim [read $channel]] \n] {^#}]
    close $channel
    if {[lindex $rows 0] ne "code out"} {
        error "$path has the columns '[lindex $rows 0]', expected 'code out'"
    }
    set plateaus [::avert::linearity::read_table [file join $cases good plateaus.txt]]
    set codes {}
    foreach row [lrange $rows 1 end] {
        lassign $row code out
        dict set plateaus $code values out $out
        lappend codes $code
    }
    if {$codes ne [::avert::linearity::codes]} {
        error "$path does not hold the bench's 67 codes in order"
    }
    set folder [file join $scratch hand-$name]
    file delete -force $folder
    file mkdir $folder
    ::avert::linearity::write_table [file join $folder plateaus.txt] $plateaus
    return $folder
}

# Figures of a hand-built case, computed in this process
proc hand_figures {name} {
    global sigma_settings
    set plateaus [::avert::linearity::read_table [file join [hand_case $name] plateaus.txt]]
    return [::avert::linearity::figures [::avert::linearity::plateau_points $plateaus] $sigma_settings]
}

# Figures that miss their hand values by more than the tolerance
# Returns a list of name, figure and hand value for each miss.
proc misses {figures hand {tolerance 1e-6}} {
    set result {}
    foreach {name value} $hand {
        if {![dict exists $figures $name]} {
            lappend result $name missing $value
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend result $name [dict get $figures $name] $value
        }
    }
    return $result
}

# Printed figures of an output, as a dict
proc printed_values {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Hand values of each case, worked out below
set hand [dict create]

# carry_miss: OUT at code 63 sits 0.25 LSB above the weights' value, so the
# measured carry 63 to 64 is 1.25 LSB against the behavioural 1 LSB. The end
# points keep the run's LSB at 2 mV and the weights are ideal.
dict set hand carry_miss {carry_agree_lsb 0.25 dnl_lsb 0.0 inl_lsb 0.0 min_step_lsb 1.0 carry_ratio 0.0}

# carry_pair_a and _b: carries at 39 and 199 off by 0.10 and 0.30 LSB, in
# both orders; the worse is 0.30 either way.
dict set hand carry_pair_a {carry_agree_lsb 0.30 dnl_lsb 0.0 inl_lsb 0.0}
dict set hand carry_pair_b {carry_agree_lsb 0.30 dnl_lsb 0.0 inl_lsb 0.0}

# coarse_7p4: the end points close to 254.4 units, so the LSB is 254.4/255
# units. The step 127 to 128 is 7.4 - 7 = 0.4 units, 0.4 x 255/254.4 LSB,
# the least step, and DNL is 1 less that. INL peaks at 127 and 128, where
# the transfer leaves the line by 127 x 0.6/254.4 LSB. The mid-code carry
# is that step, so carry_ratio is (step - 1) / 0.2.
set step [expr {0.4 * 255 / 254.4}]
dict set hand coarse_7p4 [list min_step_lsb $step dnl_lsb [expr {1 - $step}] \
    inl_lsb [expr {127 * 0.6 / 254.4}] carry_ratio [expr {($step - 1) / 0.2}] carry_agree_lsb 0.0]

# coarse_8p6: 255.6 units, a step of 1.6 x 255/255.6 LSB at 127 to 128,
# every other step 255/255.6 LSB, and INL 127 x 0.6/255.6 LSB.
set step [expr {1.6 * 255 / 255.6}]
dict set hand coarse_8p6 [list min_step_lsb [expr {255 / 255.6}] dnl_lsb [expr {$step - 1}] \
    inl_lsb [expr {127 * 0.6 / 255.6}] carry_ratio [expr {($step - 1) / 0.2}] carry_agree_lsb 0.0]

# carry_step: segments 16 and 17 of 8.3 and 7.7 units keep the end points,
# so the LSB is one unit. The steps 127 to 128 and 135 to 136 are 1.3 and
# 0.7 LSB, and codes 128 to 135 lie 0.3 LSB below the line. carry_ratio is
# 0.3 / 0.2.
dict set hand carry_step {carry_ratio 1.5 dnl_lsb 0.3 inl_lsb 0.3 min_step_lsb 0.7 carry_agree_lsb 0.0}

# bow_above and bow_below: segment k weighs 8 +- 0.01 (k - 16), which keeps
# the end points. After m segments the transfer leaves the line by
# 0.01 m (31 - m) / 2 LSB, 1.2 LSB at m = 15 and 16 (codes 120 to 135), on
# opposite sides in the two cases. The outer carries are 1 -+ 0.15 LSB and
# the mid-code carry is 1 LSB.
foreach name {bow_above bow_below} {
    dict set hand $name {inl_lsb 1.2 dnl_lsb 0.15 min_step_lsb 0.85 carry_ratio 0.0 carry_agree_lsb 0.0}
}

test linearity-4.1 {a carry 0.25 LSB off the behavioural one gives carry_agree_lsb 0.25} -body {
    progress "figures of the hand-built cases in tests/cases/linearity/hand"
    misses [hand_figures carry_miss] [dict get $hand carry_miss]
} -result {}

test linearity-4.2 {the worse of two carry errors is kept in both orders} -body {
    list [misses [hand_figures carry_pair_a] [dict get $hand carry_pair_a]] \
        [misses [hand_figures carry_pair_b] [dict get $hand carry_pair_b]]
} -result {{} {}}

test linearity-4.3 {a coarse weight of 7.4 LSB gives a short step and a negative DNL of 0.599 LSB} -body {
    misses [hand_figures coarse_7p4] [dict get $hand coarse_7p4]
} -result {}

test linearity-4.4 {a coarse weight of 8.6 LSB gives a long step and a DNL of 0.596 LSB} -body {
    misses [hand_figures coarse_8p6] [dict get $hand coarse_8p6]
} -result {}

test linearity-4.5 {a 127 to 128 step of 1.3 LSB against a sigma of 0.2 LSB gives carry_ratio 1.5} -body {
    misses [hand_figures carry_step] [dict get $hand carry_step]
} -result {}

test linearity-4.6 {a transfer bowed 1.2 LSB to either side of its line gives INL 1.2 LSB} -body {
    list [misses [hand_figures bow_above] [dict get $hand bow_above]] \
        [misses [hand_figures bow_below] [dict get $hand bow_below]]
} -result {{} {}}

test linearity-4.7 {the bench's -read path prints the hand figures of every case} -body {
    progress "hand-built cases through benches/linearity.tcl -read"
    set result {}
    dict for {name values} $hand {
        lassign [bench -read [hand_case $name] -corner tt -config $sigma_config] code output
        # Six significant digits are printed
        lappend result $name $code [misses [printed_values $output] $values 1e-5]
    }
    set result
} -result {carry_miss 0 {} carry_pair_a 0 {} carry_pair_b 0 {} coarse_7p4 0 {} coarse_8p6 0 {} carry_step 0 {} bow_above 0 {} bow_below 0 {}}

# Figures of a hand-built case from a patched copy of the bench
proc patched_read {patch name} {
    global sigma_config
    set copy [patched_copy [file rootname $patch] $patch]
    set code [catch {exec [info nameofexecutable] [file join $copy benches linearity.tcl] \
        -read [hand_case $name] -corner tt -config $sigma_config 2>@1} output]
    if {$code} {
        error "the patched bench failed on $name: $output"
    }
    return [printed_values $output]
}

# Whether a patched figure differs from its hand value by more than 0.01
proc differs {figures name hand} {
    set value [dict get $figures $name]
    progress "patched: $name = $value against $hand by hand"
    expr {abs($value - $hand) > 0.01}
}

test linearity-4.8 {the test bug that builds each carry from the measured plateaus changes carry_agree_lsb} -body {
    progress "hand-built cases through patched copies of the bench (tests/faults)"
    set figures [patched_read linearity_carry_self.patch carry_miss]
    differs $figures carry_agree_lsb 0.25
} -result 1

test linearity-4.9 {the test bug that drops abs() from DNL and INL changes both on one-sided errors} -body {
    set short [patched_read linearity_abs_dropped.patch coarse_7p4]
    set bowed [patched_read linearity_abs_dropped.patch bow_above]
    list [differs $short dnl_lsb [dict get $hand coarse_7p4 dnl_lsb]] [differs $bowed inl_lsb 1.2]
} -result {1 1}

test linearity-4.10 {the test bug that leaves the 1 LSB out of carry_ratio changes it} -body {
    set figures [patched_read linearity_carry_offset.patch carry_step]
    differs $figures carry_ratio 1.5
} -result 1

source [file join $root tests standin.tcl]

# Plateau of code 0 in the recorded table
set zero [dict get [::avert::linearity::read_table [file join $cases good plateaus.txt]] 0 values]

# Run the bench with the stand-in ngspice replaying a fallback case
# The sweep stops before its first point and writes no rawfile, so code 0
# goes to the cold fallback, which the stand-in answers with the case's log
# and exit code and a rawfile of the code 0 plateau at the times 0, stop/2
# and stop. changes are node and value pairs at the last point, and cut
# drops bytes from the rawfile's end; a stop of "" leaves no rawfile and one
# of "none" gives a rawfile without points.
proc fallback_case {name log status stop {changes {}} {cut 0}} {
    global root scratch cases zero
    set case [::standin::case [file join $scratch standin-$name]]
    file copy [file join $cases aborted sweep.log] [file join $case sweep.log]
    file copy [file join $cases fallback $log] [file join $case fallback.log]
    set channel [open [file join $case fallback.status] w]
    puts $channel $status
    close $channel
    if {$stop ne ""} {
        set rows {}
        if {$stop ne "none"} {
            foreach time [list 0.0 [expr {$stop / 2}] $stop] {
                set values $zero
                if {$time == $stop} {
                    set values [dict merge $values $changes]
                }
                lappend rows [concat $time [dict values $values]]
            }
        }
        set path [file join $case fallback.raw]
        ::standin::rawfile $path "$name, written by tests/linearity.test" "Transient Analysis" \
            [concat time [dict keys $zero]] $rows
        if {$cut} {
            file stat $path stat
            set channel [open $path r+]
            chan truncate $channel [expr {$stat(size) - $cut}]
            close $channel
        }
    }

    ::standin::bench $case [file join $root benches linearity.tcl] [file join $root build netlist trim8.spice]
}

# Whether an output is a failure of the bench with a message and no figure
proc refused {run pattern} {
    lassign $run code output calls
    list $code [regexp -- $pattern $output] [printed $output] $calls
}

test linearity-5.1 {a fallback transient that ngspice 45 aborts, exiting 1, fails naming the abort} -body {
    progress "fallback transients replayed by the stand-in ngspice of tests/cases/standin"
    set run [fallback_case aborted aborted.log 1 37e-6]
    progress "aborted case: [regsub {^linearity: } [lindex [split [lindex $run 1] \n] end] {}]"
    refused $run {linearity: ngspice failed: tran simulation\(s\) aborted \(see \S+/fallback1/run.log\)}
} -result {1 1 {} {sweep fallback}}

test linearity-5.2 {a fallback transient that stops at 37 us and exits 0 fails on its stop time} -body {
    refused [fallback_case stopped stopped.log 0 37e-6] \
        {linearity: code 0: the fallback transient stopped at 3.7e-05 s of 0.0002 s, and no method is left}
} -result {1 1 {} {sweep fallback}}

test linearity-5.3 {a fallback transient 0.11 % short of its stop fails and one 0.09 % short is taken} -body {
    # Code 0 from the one 0.09 % short is taken, the next sweep stops again
    # and the bench goes on to code 1, whose fallback the stand-in answers
    # with the same rawfile
    set past [fallback_case stop_past finished.log 0 199.78e-6]
    set inside [fallback_case stop_inside finished.log 0 199.82e-6]
    list {*}[refused $past {code 0: the fallback transient stopped at 0.00019978 s of 0.0002 s}] \
        {*}[refused $inside {linearity: the sweep refused code 1 \(the sweep wrote no rawfile\); solving it by a transient}]
} -result {1 1 {} {sweep fallback} 1 1 {} {sweep fallback sweep fallback}}

test linearity-5.4 {a fallback transient that writes no rawfile fails} -body {
    refused [fallback_case no_rawfile no_rawfile.log 0 ""] \
        {linearity: code 0: the fallback transient wrote no rawfile, and no method is left \(the sweep: the sweep wrote no rawfile\)}
} -result {1 1 {} {sweep fallback}}

test linearity-5.5 {a fallback rawfile without a time point fails} -body {
    refused [fallback_case no_point finished.log 0 none] \
        {linearity: code 0: the fallback transient's rawfile holds no time point, and no method is left}
} -result {1 1 {} {sweep fallback}}

test linearity-5.6 {a fallback transient whose end point fails the checks fails too} -body {
    refused [fallback_case failed_too finished.log 0 200e-6 {xdut.c16 0.9}] \
        {linearity: code 0: decoder line C16 at 0.9 V, more than 10 % of VDD from the VSS rail; the fallback transient failed it too, and no method is left}
} -result {1 1 {} {sweep fallback}}

test linearity-5.7 {a fallback rawfile cut short by one value fails} -body {
    refused [fallback_case garbled finished.log 0 200e-6 {} 8] {linearity: \S+/fallback1/run.raw holds \d+ bytes of values, expected \d+}
} -result {1 1 {} {sweep fallback}}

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
    global root
    set copy [patched_copy $name $patch]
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

# ff sample 28 by the bench, and again with the sweep of the first bench
set sample_ff28 [finished [live sample-ff28 ff 28] ff]
progress "ff sample 28 with the one-step sweep of tests/faults/linearity_one_step.patch"
set forced [patched forced-ff28 linearity_one_step.patch ff 28]
progress [lindex [split [lindex $forced 1] \n] end-2]

test linearity-3.10 {the fallback solves a refused plateau of ff sample 28, in agreement with the sweep and a whole-run transient} -body {
    set fallback [finished $forced ff]
    set methods [lmap code [::avert::linearity::codes] {dict get $fallback plateaus $code method}]
    set swept [dict create]
    set worst_sweep 0.0
    foreach code [::avert::linearity::codes] {
        set a [dict get $fallback plateaus $code values out]
        dict set swept $code $a
        set worst_sweep [expr {max($worst_sweep, abs($a - [dict get $sample_ff28 plateaus $code values out]))}]
    }
    progress "whole-run transient of ff sample 28 over 67 codes"
    set reference [whole_run whole-ff28 $sample_ff28 ff [::avert::linearity::codes]]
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
    list [regexp {the sweep refused code 48 } [dict get $fallback output]] [expr {"transient" in $methods}] \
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
