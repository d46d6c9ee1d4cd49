# Switching-line coupling tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
source [file join $root lib avert coupling.tcl]
set cases [file join $root tests cases coupling]
set config [file join $root cfg trim8.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [file join [temporaryDirectory] coupling-[pid]]
file delete -force $scratch
file mkdir $scratch

# Report one step
proc progress {message} {
    puts "coupling: $message"
    flush stdout
}

# Run the report and return its exit code and output
proc report {args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root lib avert coupling.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# Run the report on one case with the case configuration
proc report_case {name args} {
    global cases config
    return [report -netlist [file join $cases $name.spice] -config $config {*}$args]
}

# Net coupling in fF of each victim, from the report's closing line
proc couplings {output} {
    if {![regexp -line {^coupling: net coupling: (.*)$} $output -> list]} {
        error "no net coupling line in:\n$output"
    }
    set result {}
    foreach item [split $list ,] {
        lassign [string trim $item] victim value unit
        if {$unit ne "fF"} {
            error "net coupling item '$item' has no fF"
        }
        lappend result $victim $value
    }
    return $result
}

# True when every pair of numbers agrees within a tolerance
proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values want $expected {
        if {![string is double -strict $value] || abs($value - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}

# True when an output holds no measured figure
proc no_figure {output} {
    return [expr {![regexp {fF|fC|net coupling|[0-9]\.[0-9]{6}} $output]}]
}

# Levels of some lines at a code
proc levels_of {code lines} {
    set levels [::avert::coupling::levels $code 8 3]
    return [lmap line $lines {dict get $levels $line}]
}

test coupling-1.1 {levels at 127 follow the code's bits and its coarse count of 15} -body {
    progress "decoder levels at 127 and 128"
    levels_of 127 {F1 F1B F2 F4 C15 C16 CB16 C17}
} -result {1 0 1 1 1 0 1 0}

test coupling-1.2 {levels at 128 turn C16 on and the fine lines off} -body {
    levels_of 128 {F1 F1B F2 F4 C15 C16 CB16 C17}
} -result {0 1 0 0 1 1 0 0}

test coupling-1.3 {the mid-code carry moves the six fine lines and C16, CB16} -body {
    dict map {line step} [::avert::coupling::steps 127 128 8 3 1.8] {format %+.2f $step}
} -result {F1 -1.80 F1B +1.80 F2 -1.80 F2B +1.80 F4 -1.80 F4B +1.80 C16 +1.80 CB16 -1.80}

test coupling-1.4 {from 7 to 8 C1 rises and CB1 falls with the fine lines} -body {
    progress "decoder steps at 7 to 8"
    list [levels_of 7 {C1 CB1 C2}] [levels_of 8 {C1 CB1 C2}] \
        [dict map {line step} [::avert::coupling::steps 7 8 8 3 1.8] {format %+.2f $step}]
} -result {{0 1 0} {1 0 0} {F1 -1.80 F1B +1.80 F2 -1.80 F2B +1.80 F4 -1.80 F4B +1.80 C1 +1.80 CB1 -1.80}}

test coupling-1.5 {the decoder has six fine lines and 31 coarse pairs} -body {
    set lines [dict keys [::avert::coupling::levels 0 8 3]]
    list [llength $lines] [lrange $lines 0 7] [lrange $lines end-1 end]
} -result {68 {F1 F1B F2 F2B F4 F4B C1 CB1} {C31 CB31}}

test coupling-1.6 {a step down is the carry's mirror} -body {
    dict map {line step} [::avert::coupling::steps 128 127 8 3 1.8] {format %+.2f $step}
} -result {F1 +1.80 F1B -1.80 F2 +1.80 F2B -1.80 F4 +1.80 F4B -1.80 C16 -1.80 CB16 +1.80}

test coupling-1.7 {a code past the top is refused} -body {
    ::avert::coupling::levels 256 8 3
} -returnCodes error -result {code 256 lies outside 0 to 255}

test coupling-1.8 {a code with leading zeros is read as decimal} -body {
    levels_of 010 {F1 F2 F4 C1}
} -result {0 1 0 1}

test coupling-2.1 {SPICE values with and without scale factors} -body {
    progress "SPICE values"
    set values {}
    foreach text {0.35f 3.5e-16 1.2E-16 15.5a 0.07fF 2.5p 1M 1meg 3 .5n} {
        lappend values [format %.6g [::avert::coupling::value $text]]
    }
    set values
} -result {3.5e-16 3.5e-16 1.2e-16 1.55e-17 7e-17 2.5e-12 0.001 1e+06 3 5e-10}

test coupling-2.2 {values that are not SPICE numbers are refused} -body {
    lmap text {3.4e-1x6 0.35q f1 1.2.3 {} nan} {
        catch {::avert::coupling::value $text}
    }
} -result {1 1 1 1 1 1}

# Hand sum of hand.spice from 127 to 128 (dV +1.8 V on F1B F2B F4B C16, -1.8 V on F1 F2 F4 CB16)
#   OUT:  C16 0.35 + 0.08 (Cw1, Cw5 in parallel)  +0.43
#         F4B 0.045                                +0.045
#         F1 0.12                                  -0.12
#         F2 0.061 (continued line)                -0.061
#         CB16 0.027                               -0.027
#         C15 0.9 (static), VSS 5, OUT-OUT 1       0
#         net +0.267 fF, charge +0.267 * 1.8 = +0.4806 fC
#   FINE: F2B 0.21 + 0.07                          +0.28
#         F1 0.033                                 -0.033
#         CB16 0.0155 (15.5a)                      -0.0155
#         C17 0.4 (static), F1-F1B 2 (two lines)   0
#         net +0.2315 fF, charge +0.4167 fC
#   VB:   C16 0.2                                  +0.2
#         CB16 0.44                                -0.44
#         F4 0.13                                  -0.13
#         VCAS, OUT, CB17 (static), net_13_33_0_m2 0
#         net -0.37 fF, charge -0.666 fC
# A swapped sign gives -0.267 on OUT, a doubled term moves a net by at
# least 0.0155 fF, and reading F1B for F1 on OUT gives +0.507.
set hand {OUT 0.267 FINE 0.2315 VB -0.37}

test coupling-3.1 {the measured net coupling of the hand case matches the hand sum} -body {
    progress "hand sum by the procs"
    set netlist [::avert::coupling::read_netlist [file join $cases hand.spice]]
    set steps [::avert::coupling::steps 127 128 8 3 1.8]
    set measured [::avert::coupling::measure $netlist $steps {OUT FINE VB}]
    set values {}
    dict for {victim entry} $measured {
        lappend values [expr {[dict get $entry charge] / 1.8 * 1e15}]
    }
    list [dict keys $measured] [near $values [dict values $hand] 1e-6]
} -result {{OUT FINE VB} 1}

test coupling-3.2 {the hand case's rows are the switching lines only, largest charge first} -body {
    set rows [dict get $measured OUT rows]
    lmap row $rows {list [lindex $row 0] [format %.4f [expr {[lindex $row 1] * 1e15}]] [lindex $row 4]}
} -result {{C16 0.4300 {Cw1 Cw5}} {F1 0.1200 Cw2} {F2 0.0610 Cw9} {F4B 0.0450 Cw3} {CB16 0.0270 Cw4}}

test coupling-3.3 {the report prints the hand sum and passes} -body {
    progress "hand sum by the report"
    lassign [report_case hand] code output
    list $code [near [dict values [couplings $output]] [dict values $hand] 1e-6] \
        [regexp -line {^coupling:   OUT net charge \+0\.480600 fC, net coupling \+0\.267000 fF, within the 2 fF budget$} $output] \
        [regexp -line {^coupling:   C16 +0\.430000 +\+1\.80 +\+0\.774000  Cw1, Cw5$} $output] \
        [regexp -line {^coupling: every budgeted victim \(OUT\) within the 2 fF budget$} $output]
} -result {0 1 1 1 1}

test coupling-3.4 {a lower vdd scales the charges and leaves the net coupling} -setup {
    set low [file join $scratch trim8_1v2.tcl]
    set channel [open $config r]
    set text [read $channel]
    close $channel
    set channel [open $low w]
    puts -nonewline $channel [regsub -line {^vdd .*$} $text {vdd 1.2}]
    close $channel
} -body {
    lassign [report -netlist [file join $cases hand.spice] -config $low] code output
    list $code [near [dict values [couplings $output]] [dict values $hand] 1e-6] \
        [regexp -line {^coupling:   OUT net charge \+0\.320400 fC} $output]
} -result {0 1 1}

test coupling-3.5 {from 8 to 9 only F1 and F1B move, and VB, which has no capacitor to them, reports zero} -body {
    lassign [report_case hand -from 8 -to 9] code output
    list $code [couplings $output] \
        [regexp -line {^coupling:   no capacitor to a line that switches$} $output]
} -result {0 {OUT +0.120000 FINE +0.033000 VB +0.000000} 1}

test coupling-4.1 {2.01 fF net on OUT is over the budget} -body {
    progress "just over and just inside the budget"
    lassign [report_case over -victims OUT] code output
    list $code [couplings $output] \
        [regexp -line {^coupling: OUT over the 2 fF budget$} $output]
} -result {1 {OUT +2.010000} 1}

test coupling-4.2 {1.99 fF net on OUT is inside the budget} -body {
    lassign [report_case inside -victims OUT] code output
    list $code [couplings $output] [regexp {over the} $output] \
        [regexp -line {^coupling: every budgeted victim \(OUT\) within the 2 fF budget$} $output]
} -result {0 {OUT +1.990000} 0 1}

test coupling-4.3 {a wider budget passes the case over 2 fF} -body {
    lassign [report_case over -victims OUT -budget 2.02] code output
    list $code [regexp -line {^coupling: every budgeted victim \(OUT\) within the 2.02 fF budget$} $output]
} -result {0 1}

test coupling-5.1 {OUT inside and FINE over, OUT named first} -body {
    progress "two victims in both orders"
    lassign [report_case two -victims {OUT FINE} -budgeted {OUT FINE}] code output
    list $code [couplings $output] [regexp -line {^coupling: FINE over the 2 fF budget$} $output]
} -result {1 {OUT +0.300000 FINE -2.400000} 1}

test coupling-5.2 {OUT inside and FINE over, FINE named first} -body {
    lassign [report_case two -victims {FINE OUT} -budgeted {FINE OUT}] code output
    list $code [couplings $output] [regexp -line {^coupling: FINE over the 2 fF budget$} $output]
} -result {1 {FINE -2.400000 OUT +0.300000} 1}

test coupling-5.3 {both victims over are both named, in either order} -body {
    set result {}
    foreach victims {{OUT FINE} {FINE OUT}} {
        lassign [report_case two -victims $victims -budgeted $victims -budget 0.25] code output
        lappend result $code [regexp -inline -line {^coupling: [A-Z]+(?:, [A-Z]+)* over the 0.25 fF budget$} $output]
    }
    set result
} -result {1 {{coupling: OUT, FINE over the 0.25 fF budget}} 1 {{coupling: FINE, OUT over the 0.25 fF budget}}}

test coupling-5.4 {FINE over 2 fF is reported but not judged when only OUT is budgeted} -body {
    lassign [report_case two -victims {OUT FINE}] code output
    list $code [couplings $output] \
        [regexp -line {^coupling:   FINE net charge -4.320000 fC, net coupling -2.400000 fF, not held to a budget$} $output]
} -result {0 {OUT +0.300000 FINE -2.400000} 1}

test coupling-5.5 {a budgeted net that is no victim is refused} -body {
    lassign [report_case two -victims {OUT} -budgeted {FINE}] code output
    list $code [string match "*-budgeted names FINE, which is not one of the victims (OUT)*" $output] [no_figure $output]
} -result {1 1 1}

test coupling-7.1 {the extracted array's OUT figure matches a sum written out over its capacitors} -body {
    progress "extracting the built array with signoff (make test builds it first)"
    set netlist [file join $root build extracted trim8_array.spice]
    file delete $netlist
    exec sh -c "cd [list $root] && signoff extract signoff/trim8.toml trim8_array" 2>@1
    lassign [report -netlist $netlist -config [file join $root cfg trim8.tcl] -victims OUT] code output

    # Sum the OUT capacitors by hand, each line's step being +VDD or -VDD
    # At 127 -> 128 the fine lines fall, their complements rise, C16 rises and CB16 falls.
    set sign {F1 -1 F2 -1 F4 -1 F1B 1 F2B 1 F4B 1 C16 1 CB16 -1}
    set channel [open $netlist r]
    set sum 0.0
    set count 0
    foreach line [split [read $channel] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> first second value]} {
            foreach {victim other} [list $first $second $second $first] {
                if {$victim eq "OUT" && [dict exists $sign $other]} {
                    set sum [expr {$sum + [dict get $sign $other] * $value * 1e15}]
                    incr count
                }
            }
        }
    }
    close $channel
    lassign [couplings $output] - measured
    list $code [expr {$count > 8}] [expr {abs($measured - $sum) < 1e-5}] [expr {$measured > 0 && $measured < 2}]
} -result {0 1 1 1}

test coupling-6.1 {a missing netlist fails with no figure} -body {
    progress "refused inputs"
    set path [file join $scratch none.spice]
    lassign [report -netlist $path -config $config] code output
    list $code [string match "*coupling: netlist $path does not exist*" $output] [no_figure $output]
} -result {1 1 1}

test coupling-6.2 {a capacitor line without its value fails with no figure} -body {
    lassign [report_case garbled_fields] code output
    list $code [regexp -line {garbled_fields.spice:4: capacitor line has 3 fields, not name, two nodes and a value: 'Cw1 OUT VSS'$} $output] \
        [no_figure $output]
} -result {1 1 1}

test coupling-6.3 {a capacitor value that does not parse fails with no figure} -body {
    lassign [report_case garbled_value] code output
    list $code [regexp -line {garbled_value.spice:4: capacitor Cw1 has the value '3.4e-1x6', which does not parse$} $output] \
        [no_figure $output]
} -result {1 1 1}

test coupling-6.4 {a victim absent from the netlist fails with no figure} -body {
    lassign [report_case over] code output
    list $code [regexp -line {^coupling: victim net FINE appears in no element of .*over.spice$} $output] \
        [no_figure $output]
} -result {1 1 1}

test coupling-6.5 {codes outside 0 to 255 fail with no figure} -body {
    set result {}
    foreach {option code} {-to 256 -from -1 -to 12a} {
        lassign [report_case hand $option $code] status output
        lappend result $status [lindex [split $output \n] end] [no_figure $output]
    }
    set result
} -result {1 {coupling: -to: code 256 lies outside 0 to 255} 1 1 {coupling: -from: code -1 lies outside 0 to 255} 1 1 {coupling: -to: code '12a' is not a whole number} 1}

test coupling-6.6 {equal codes fail with no figure} -body {
    lassign [report_case hand -from 128 -to 128] code output
    list $code $output [no_figure $output]
} -result {1 {coupling: -from and -to are both 128, so no line switches} 1}

test coupling-6.7 {a netlist with none of the switching lines fails with no figure} -body {
    lassign [report_case no_lines] code output
    list $code [regexp -line {^coupling: none of the lines that switch \(F1, F1B, F2, F2B, F4, F4B, C16, CB16\) appears in .*no_lines.spice$} $output] \
        [no_figure $output]
} -result {1 1 1}

test coupling-6.8 {a decoder line named as a victim fails} -body {
    report_case hand -victims {OUT C16}
} -result {1 {coupling: victim C16 is a decoder line}}

test coupling-6.9 {a folder in place of the netlist fails with no figure} -body {
    lassign [report -netlist $scratch -config $config] code output
    list $code [string match "*coupling: netlist $scratch can't be read*" $output] [no_figure $output]
} -result {1 1 1}

test coupling-6.10 {a missing option or a zero budget fails} -body {
    list [report -netlist [file join $cases hand.spice]] [report_case hand -budget 0]
} -result {{1 {coupling: -config is required}} {1 {coupling: -budget '0' is not a positive number of fF}}}

file delete -force $scratch
cleanupTests
