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
} -result {2 {avert: unknown command 'sizing' (commands: characterise, size, emit; avert help lists their options)}}

test cli-1.3 {an unknown option fails} -body {
    run emit -config $config -width 3
} -result {1 {avert emit: unknown option -width (avert emit -help lists the options)}}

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
} -result {0 {trim8_array.tcl 1 trim8_array.tracks 1 trim8_dummy.tcl 1 trim8_res.tcl 1 trim8_unit.tcl 1 trim8.sch 1 trim8.sym 1 trim8_array.sch 1 trim8_array.sym 1 trim8_bias.sch 1 trim8_bias.sym 1 trim8_decoder.sch 1 trim8_decoder.sym 1 trim8_dummy.sch 1 trim8_dummy.sym 1 trim8_ladder.sch 1 trim8_ladder.sym 1 trim8_res.sch 1 trim8_res.sym 1 trim8_unit.sch 1 trim8_unit.sym 1}}

test cli-3.2 {emitting twice gives the same bytes} -body {
    set folder [scratch twice]
    set codes [lindex [run emit -config $config -xschem $folder/a -magic $folder/a] 0]
    set first {}
    foreach file [lsort [glob -directory $folder/a *]] {
        set channel [open $file rb]
        lappend first [read $channel]
        close $channel
    }
    lappend codes [lindex [run emit -config $config -xschem $folder/a -magic $folder/a] 0]
    set second {}
    foreach file [lsort [glob -directory $folder/a *]] {
        set channel [open $file rb]
        lappend second [read $channel]
        close $channel
    }
    list $codes [expr {$first eq $second && [llength $first] == 21}]
} -result {{0 0} 1}

test cli-3.3 {a failed write leaves no partial views} -body {
    set folder [scratch partial]
    set blocker [file join $folder m]
    close [open $blocker w]
    set result [run emit -config $config -xschem $folder/x -magic $blocker]
    list [lindex $result 0] [glob -nocomplain -directory $folder/x *]
} -result {1 {}}

# Help of each command

# Option names of a command, from its own table
proc option_names {command} {
    package require avert::cli
    lassign [avert::cli::table $command] summary table
    return [avert::options::names $table]
}

test cli-4.1 {-help, --help and help COMMAND print every option of the command and exit 0} -body {
    set results {}
    foreach command {characterise size emit} {
        set names [option_names $command]
        foreach words [list [list $command -help] [list $command --help] [list help $command] \
                           [list $command -device nfet_01v8 -help]] {
            lassign [run {*}$words] code output
            set missing {}
            foreach name $names {
                if {![regexp -line "^  -$name +\\S" $output]} {
                    lappend missing $name
                }
            }
            lappend results [list $words $code [llength $names] $missing [string match "usage: avert $command *" $output]]
        }
    }
    set bad {}
    foreach result $results {
        lassign $result words code count missing usage
        if {$code != 0 || $count < 3 || [llength $missing] || !$usage} {
            lappend bad $result
        }
    }
    list [llength $results] $bad
} -result {12 {}}

test cli-4.2 {help prints each option's default from the table} -body {
    package require avert::cli
    set bad {}
    foreach command {characterise size emit} {
        lassign [avert::cli::table $command] summary table
        lassign [run $command -help] code output
        foreach {name default kind meaning} $table {
            if {"required" in $kind} {
                set pattern "^  -$name +.*\\(required\\)$"
            } elseif {"flag" in $kind} {
                set pattern "^  -$name +.*\\(off unless given\\)$"
            } elseif {$default ne ""} {
                set pattern "^  -$name +.*\\(default [string map {. \\.} $default]\\)$"
            } else {
                set pattern "^  -$name +.*default"
            }
            if {![regexp -line $pattern $output]} {
                lappend bad $command -$name
            }
        }
    }
    set bad
} -result {}

test cli-4.3 {avert help names every command and prints each one's options} -body {
    lassign [run help] code output
    set missing {}
    foreach command {characterise size emit} {
        if {![string match "*usage: avert $command *" $output]} {
            lappend missing $command
        }
        foreach name [option_names $command] {
            if {![regexp -line "^  -$name +\\S" $output]} {
                lappend missing $command -$name
            }
        }
    }
    list $code $missing
} -result {0 {}}

test cli-4.4 {help of an unknown command fails} -body {
    run help sizing
} -result {2 {avert help: unknown command 'sizing' (commands: characterise, size, emit)}}

test cli-4.5 {every option that the documents name is in its command's table} -body {
    set documents [concat [list [file join $root README.md]] [lsort [glob -directory [file join $root doc] *.rst]]]
    set named {}
    foreach path $documents {
        set channel [open $path r]
        set text [read $channel]
        close $channel

        # Command lines
        foreach {whole command rest} [regexp -all -inline {avert (characterise|size|emit)([^\n`|]*)} $text] {
            foreach option [regexp -all -inline {(?:^|\s)-[a-zA-Z]+} $rest] {
                dict lappend named $command [string trim $option]
            }
        }

        # Option tables and mentions in each command's guide
        set guides {characterise.rst characterise size.rst size bias.rst size}
        if {[dict exists $guides [file tail $path]]} {
            set guide [dict get $guides [file tail $path]]
            foreach {whole option} [regexp -all -inline {``(-[a-zA-Z]+)[ `]} $text] {
                dict lappend named $guide $option
            }
        }
    }
    set unknown {}
    set counted {}
    dict for {command options} $named {
        set names [option_names $command]
        foreach option [lsort -unique $options] {
            if {[string range $option 1 end] ni [concat $names help]} {
                lappend unknown "$command $option"
            }
        }
        lappend counted $command [expr {[llength [lsort -unique $options]] >= 3}]
    }
    list [lsort -stride 2 $counted] $unknown
} -result {{characterise 1 emit 1 size 1} {}}

test options-1.1 {a flag takes no value and stays out of the typed line} -body {
    package require avert::options
    set table {name {} required {a name} force {} {flag untyped} {overwrite} count 3 {} {a count}}
    list [avert::options::parse {-name a -force -count 4} $table] [avert::options::parse {-name a} $table]
} -result {{{name a force 1 count 4} { -name a -count 4}} {{name a force 0 count 3} { -name a}}}

test options-1.2 {a table with a short row or an unknown kind fails} -body {
    package require avert::options
    set results {}
    foreach table {{name {} required} {name {} optional {a name}} {name {} {} {}}} {
        catch {avert::options::parse {-name a} $table} message
        lappend results $message
    }
    set results
} -result {{option table has 3 words, not rows of 4} {option -name has an unknown kind 'optional'} {option -name has no meaning}}

test options-1.3 {a required option that is missing fails, an unknown one is named} -body {
    package require avert::options
    set table {name {} required {a name}}
    set results {}
    foreach words {{} {-name a -other b} {-name a extra}} {
        catch {avert::options::parse $words $table} message
        lappend results $message
    }
    set results
} -result {{-name is required} {unknown option -other} {unexpected argument 'extra'}}

# Remove the scratch folders
foreach folder [glob -nocomplain -directory [temporaryDirectory] avert-*-[pid]] {
    file delete -force $folder
}
cleanupTests
