# avert command line tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
set avert [file join $root avert]
set config [file join $root cfg trim8.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Run avert and return its exit code and output
proc run {args} {
    set code [catch {exec [info nameofexecutable] $::avert {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status 1
        }
    } else {
        set status 0
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Make an empty scratch folder
proc scratch {name} {
    set folder [file join [temporaryDirectory] avert-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

test cli-1.1 {no subcommand prints the usage} -body {
    run
} -match glob -result {2 {usage: avert*}}

test cli-1.2 {an unknown subcommand fails} -body {
    run sizing
} -match glob -result {2 {avert: unknown subcommand 'sizing'*}}

test cli-1.3 {an unknown option fails} -body {
    run emit -config $config -width 3
} -match glob -result {1 {*Illegal option "-width"*}}

test cli-1.4 {emit needs a configuration} -body {
    run emit
} -result {1 {avert emit: -config is required}}

test cli-1.5 {size with a missing option fails with its message} -body {
    lrange [run size -bits 8] 0 1
} -result {1 {avert size: -fine is required}}

test cli-1.6 {a list that the shell split at its spaces is joined again} -body {
    package require avert::cli
    avert::cli::rejoin [list -L "\{1" 2 4 "8\}" -mc 40 -W "\{0.42\}" -corners "\{tt" "ss\}"]
} -result {-L {1 2 4 8} -mc 40 -W 0.42 -corners {tt ss}}

test cli-1.7 {an unclosed brace fails} -body {
    package require avert::cli
    avert::cli::rejoin [list -L "\{1" 2 -mc 40]
} -returnCodes error -result "unbalanced braces in '\{1 2 -mc 40'"

test cli-2.1 {a missing configuration writes nothing} -body {
    set folder [scratch missing]
    set result [run emit -config [file join $folder none.tcl] -xschem $folder/x -magic $folder/m]
    list [lindex $result 0] [glob -nocomplain -directory $folder *]
} -result {1 {}}

test cli-2.2 {a garbled configuration writes nothing} -body {
    set folder [scratch garbled]
    set result [run emit -config [file join $root tests cases garbled.tcl] -xschem $folder/x -magic $folder/m]
    list [lindex $result 0] [glob -nocomplain -directory $folder *]
} -result {1 {}}

test cli-3.1 {emit writes every view, each naming its command} -body {
    set folder [scratch emit]
    set result [run emit -config $config -xschem $folder/x -magic $folder/m]
    set heads {}
    foreach file [lsort [glob -directory $folder */*]] {
        set channel [open $file r]
        gets $channel line
        close $channel
        lappend heads [file tail $file] [string match "*avert emit -config $config -xschem $folder/x -magic $folder/m*" $line]
    }
    list [lindex $result 0] $heads
} -result {0 {trim8_res.tcl 1 trim8_unit.tcl 1 trim8.sch 1 trim8.sym 1 trim8_array.sch 1 trim8_array.sym 1 trim8_bias.sch 1 trim8_bias.sym 1 trim8_decoder.sch 1 trim8_decoder.sym 1 trim8_dummy.sch 1 trim8_dummy.sym 1 trim8_ladder.sch 1 trim8_ladder.sym 1 trim8_res.sch 1 trim8_res.sym 1 trim8_unit.sch 1 trim8_unit.sym 1}}

test cli-3.2 {emitting twice gives the same bytes} -body {
    set folder [scratch twice]
    run emit -config $config -xschem $folder/a -magic $folder/a
    set first {}
    foreach file [lsort [glob -directory $folder/a *]] {
        set channel [open $file rb]
        lappend first [read $channel]
        close $channel
    }
    run emit -config $config -xschem $folder/a -magic $folder/a
    set second {}
    foreach file [lsort [glob -directory $folder/a *]] {
        set channel [open $file rb]
        lappend second [read $channel]
        close $channel
    }
    expr {$first eq $second && [llength $first] == 18}
} -result 1

test cli-3.3 {a failed write leaves no partial views} -body {
    set folder [scratch partial]
    set blocker [file join $folder m]
    close [open $blocker w]
    set result [run emit -config $config -xschem $folder/x -magic $blocker]
    list [lindex $result 0] [glob -nocomplain -directory $folder/x *]
} -result {1 {}}

test layout-1.1 {the layout text sets its parameters before the body} -setup {
    package require avert::layout
} -body {
    set text [avert::layout::text trim8_res {res_w 0.69 res_l 37.3} "written by test"]
    lrange [split $text \n] 0 2
} -result {{# written by test} {set res_w 0.69} {set res_l 37.3}}

test layout-1.2 {an unknown cell fails} -body {
    avert::layout::text trim8_mirror {} header
} -returnCodes error -result {no layout generator for cell trim8_mirror}

test layout-1.3 {a missing parameter fails} -body {
    avert::layout::text trim8_res {res_w 0.69} header
} -returnCodes error -result {layout of trim8_res needs parameter res_l}

# Remove the scratch folders
foreach folder [glob -nocomplain -directory [temporaryDirectory] avert-*-[pid]] {
    file delete -force $folder
}
cleanupTests
