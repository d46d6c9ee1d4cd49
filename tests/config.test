# Configuration reader tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::config

set base [file join $root tests cases config hand.tcl]

# Return the hand configuration text with one line replaced
proc variant {key value} {
    set channel [open $::base r]
    set text [read $channel]
    close $channel
    return [regsub -line "^$key .*\$" $text "$key $value"]
}

test config-1.1 {the committed configuration reads} -body {
    dict exists [avert::config::read [file join $root cfg trim8.tcl]] src_stack
} -result 1

test config-1.2 {a missing file fails} -body {
    avert::config::read [file join $root tests cases no_such.tcl]
} -returnCodes error -match glob -result {*does not exist}

test config-1.3 {an unknown key fails with its line} -body {
    avert::config::parse "[variant vdd 1.8]\nwidth 3\n" case
} -returnCodes error -match glob -result {case:*: unknown key 'width'}

test config-1.4 {a key given twice fails} -body {
    avert::config::parse "[variant vdd 1.8]\nvdd 1.8\n" case
} -returnCodes error -match glob -result {*'vdd' is given twice}

test config-1.5 {a missing key fails} -body {
    avert::config::parse [regsub -line {^src_w .*$} [variant vdd 1.8] {}] case
} -returnCodes error -result {case: missing src_w}

test config-1.6 {a garbled line fails} -body {
    avert::config::read [file join $root tests cases garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl:3: expected 'key value'*}

test config-1.7 {a word where a number belongs fails} -body {
    avert::config::parse [variant i_unit twenty] case
} -returnCodes error -match glob -result {*i_unit 'twenty' is not a number}

test config-2.1 {the longest model bin passes} -body {
    dict get [avert::config::parse [variant src_l 20.0] case] src_l
} -result 20.0

test config-2.2 {one grid step past the longest bin fails} -body {
    avert::config::parse [variant src_l 20.005] case
} -returnCodes error -match glob -result {*src_l 20.005 in 1 parts gives 20.005 um, past the longest model bin of 20 um}

test config-2.10 {a stack of three 15 um parts passes} -body {
    set text [regsub -line {^src_stack .*$} [variant src_l 45] {src_stack 3}]
    dict get [avert::config::parse $text case] src_stack
} -result 3

test config-2.11 {a stack that splits off the grid fails} -body {
    set text [regsub -line {^src_stack .*$} [variant src_l 40.01] {src_stack 3}]
    avert::config::parse $text case
} -returnCodes error -match glob -result {*does not split into 3 parts*}

test config-2.12 {a stack count that is not whole fails} -body {
    avert::config::parse [variant src_stack 1.5] case
} -returnCodes error -match glob -result {*src_stack '1.5' is not a whole number}

test config-2.13 {a recorded corner figure reads} -body {
    set text "[variant vdd 1.8]carry_sigma_lsb {tt 0.1 ss 0.11}\n"
    dict get [avert::config::parse $text case] carry_sigma_lsb ss
} -result 0.11

test config-2.14 {a recorded corner figure that is not a number fails} -body {
    avert::config::parse "[variant vdd 1.8]carry_sigma_lsb {tt nan}\n" case
} -returnCodes error -match glob -result {*carry_sigma_lsb at tt 'nan' is not a number}

test config-2.15 {a recorded corner figure without its value fails} -body {
    avert::config::parse "[variant vdd 1.8]sigma_u {tt 0.01 ss}\n" case
} -returnCodes error -match glob -result {*sigma_u * must be corner names with a value each}

test config-2.3 {one grid step under the narrowest width fails} -body {
    avert::config::parse [variant sw_w 0.415] case
} -returnCodes error -match glob -result {*sw_w 0.415 lies outside*}

test config-2.4 {an off-grid length fails} -body {
    avert::config::parse [variant src_l 19.997] case
} -returnCodes error -match glob -result {*src_l 19.997 is not on the 0.005 um grid}

test config-2.8 {a resistor length half a step off its grid fails} -body {
    avert::config::parse [variant res_l 37.315] case
} -returnCodes error -match glob -result {*res_l 37.315 is not on the 0.01 um grid}

test config-2.9 {a resistor length on its grid passes} -body {
    dict get [avert::config::parse [variant res_l 37.32] case] res_l
} -result 37.32

test config-2.5 {a resistor width the kit lacks fails} -body {
    avert::config::parse [variant res_w 0.7] case
} -returnCodes error -match glob -result {*res_w 0.7 is not one of*}

test config-2.6 {a cascode bias at the supply fails} -body {
    avert::config::parse [variant v_cas 1.8] case
} -returnCodes error -match glob -result {*v_cas 1.8 must lie below vdd 1.8}

test config-2.7 {a cascode bias just under the supply passes} -body {
    dict get [avert::config::parse [variant v_cas 1.79] case] v_cas
} -result 1.79

test config-3.1 {the unit bench biases the cascode at the configured v_cas} -body {
    set channel [open [file join $root benches unit.sp] r]
    set deck [read $channel]
    close $channel
    regexp -line {^\.param vcas=(\S+)} $deck -> bench
    expr {$bench == [dict get [avert::config::read [file join $root cfg trim8.tcl]] v_cas]}
} -result 1

test config-2.16 {one stack part past the greatest count fails} -body {
    avert::config::parse [variant src_stack 9] case
} -returnCodes error -match glob -result {*src_stack 9 lies outside 1 to 8}

test config-2.17 {a recorded sigma just past its range fails, just inside passes} -body {
    set inside [dict get [avert::config::parse "[variant vdd 1.8]sigma_u {tt 1.0}\n" case] sigma_u tt]
    catch {avert::config::parse "[variant vdd 1.8]sigma_u {tt 1.0001}\n" case} message
    list $inside [string match {*sigma_u at tt 1.0001 lies outside 0 to 1} $message]
} -result {1.0 1}

# Bias group

set bias_base [file join $root tests cases config bias.tcl]

# Return the bias case text with one line replaced or dropped
proc bias_variant {key value} {
    set channel [open $::bias_base r]
    set text [read $channel]
    close $channel
    if {$value eq ""} {
        return [regsub -line "^$key .*\$" $text ""]
    }
    return [regsub -line "^$key .*\$" $text "$key $value"]
}

test config-4.1 {the bias case reads} -body {
    set values [avert::config::parse [bias_variant bias_m 10] case]
    list [dict get $values rb_top] [dict get $values rb_cas] [dict get $values rb_w] [dict get $values cvb_m]
} -result {6 1 0.35 8}

test config-4.2 {the committed configuration holds the bias group} -body {
    set values [avert::config::read [file join $root cfg trim8.tcl]]
    expr {[dict exists $values rb_l] && [dict exists $values cvb_m]}
} -result 1

test config-4.3 {a bias group without one key fails and names it} -body {
    avert::config::parse [bias_variant rb_cas ""] case
} -returnCodes error -match glob -result {case: the bias keys come together, * without rb_cas}

test config-4.4 {a bias key alone fails} -body {
    avert::config::parse "[variant vdd 1.8]rb_top 6\n" case
} -returnCodes error -match glob -result {case: the bias keys come together, rb_top without bias_m, rb_w, rb_l, rb_cas, cvb_w, cvb_l, cvb_m}

foreach {number key value message} {
    5.1  bias_m 0       {*bias_m 0 lies outside 1 to 100}
    5.2  bias_m 101     {*bias_m 101 lies outside 1 to 100}
    5.3  rb_w   0.36    {*rb_w 0.36 is not one of 0.35, 0.69, 1.41, 2.85, 5.73}
    5.4  rb_l   0.49    {*rb_l 0.49 lies outside 0.5 to 1000}
    5.5  rb_l   1000.01 {*rb_l 1000.01 lies outside 0.5 to 1000}
    5.6  rb_l   112.815 {*rb_l 112.815 is not on the 0.01 um grid}
    5.7  rb_top 0       {*rb_top 0 lies outside 1 to 100}
    5.8  rb_top 101     {*rb_top 101 lies outside 1 to 100}
    5.9  rb_cas 0       {*rb_cas 0 lies outside 1 to 100}
    5.10 rb_cas 101     {*rb_cas 101 lies outside 1 to 100}
    5.11 cvb_w  0.415   {*cvb_w 0.415 lies outside 0.42 to 100}
    5.12 cvb_w  100.005 {*cvb_w 100.005 lies outside 0.42 to 100}
    5.13 cvb_w  9.287   {*cvb_w 9.287 is not on the 0.005 um grid}
    5.14 cvb_l  20.005  {*cvb_l 20.005 lies outside 0.15 to 20}
    5.15 cvb_l  0.145   {*cvb_l 0.145 lies outside 0.15 to 20}
    5.16 cvb_m  -1      {*cvb_m -1 lies outside 0 to 1000}
    5.17 cvb_m  1001    {*cvb_m 1001 lies outside 0 to 1000}
    5.18 rb_top seven   {*rb_top 'seven' is not a number}
    5.19 cvb_m  8.5     {*cvb_m '8.5' is not a whole number}
    5.20 rb_l   112.81u {*rb_l '112.81u' is not a number}
    5.21 rb_w   {}      {*the bias keys come together, * without rb_w}
} {
    test config-$number "bias key $key '$value' fails" -body {
        if {$value eq ""} {
            avert::config::parse [bias_variant $key ""] case
        } else {
            avert::config::parse [bias_variant $key $value] case
        }
    } -returnCodes error -match glob -result $message
}

test config-5.23 {the output capacitor keys read together, and one alone fails} -body {
    set whole [avert::config::parse "[bias_variant bias_m 10]cout_w 1.15\ncout_l 20\ncout_m 1\n" case]
    catch {avert::config::parse "[bias_variant bias_m 10]cout_w 1.15\ncout_l 20\n" case} message
    catch {avert::config::parse "[bias_variant bias_m 10]cout_w 1.15\ncout_l 20\ncout_m 0\n" case} zero
    list [dict get $whole cout_m] $message $zero
} -result {1 {case: the output capacitor keys come together, cout_w, cout_l without cout_m} {case:25: cout_m 0 lies outside 1 to 1000}}

test config-5.22 {the bias edges pass: cvb_l 20, cvb_m 0, rb_l 1000, bias_m 100} -body {
    set results {}
    foreach {key value} {cvb_l 20 cvb_m 0 rb_l 1000 bias_m 100 rb_top 100 cvb_w 0.42} {
        lappend results [dict get [avert::config::parse [bias_variant $key $value] case] $key]
    }
    set results
} -result {20 0 1000 100 100 0.42}

cleanupTests
