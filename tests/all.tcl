# Test runner
set here [file dirname [file normalize [info script]]]
set arguments $argv
if {[llength $arguments] && [string index [lindex $arguments 0] 0] ne "-"} {
    set here [file normalize [lindex $arguments 0]]
    set arguments [lrange $arguments 1 end]
}
set tclsh [info nameofexecutable]

# Refuse a bad command line in one line
proc refuse {message} {
    puts $message
    exit 1
}

# Read tcltest's options, the last of each kept
set known {-file -notfile -match -skip}
set options [dict create -file *.test -notfile {}]
set selection [dict create]
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    if {[string index $option 0] ne "-"} {
        refuse "unexpected argument '$option' (a test folder must come first)"
    }
    if {$option ni $known} {
        refuse "unknown option $option (the runner takes -file, -notfile, -match and -skip)"
    }
    if {![llength $arguments] || [lindex $arguments 0] in $known} {
        refuse "option $option needs a value"
    }
    set arguments [lassign $arguments value]
    if {$option in {-match -skip}} {
        dict set selection $option $value
    } else {
        dict set options $option $value
    }
}

# Tell whether a file name matches one of a list of glob patterns
proc matches {patterns name} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

# Read the listed misses, 'test-name reason' a line
set misses [dict create]
set listfile [file join $here misses]
if {[file exists $listfile]} {
    set channel [open $listfile r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

# Pick the test files
set all [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $all] == 0} {
    puts "no test files in $here"
    exit 1
}
set files {}
foreach file $all {
    set name [file tail $file]
    if {[matches [dict get $options -file] $name] && ![matches [dict get $options -notfile] $name]} {
        lappend files $file
    }
}
if {[llength $files] == 0} {
    set given "-file '[dict get $options -file]'"
    if {[dict get $options -notfile] ne ""} {
        append given " -notfile '[dict get $options -notfile]'"
    }
    refuse "$given selects no test file in $here"
}

set passed 0
set failed 0
set missed 0
set unselected 0
set selected 0
set problems {}

# Pass the options in TCLTEST_OPTIONS as well, because tcltest ignores the
# command line of a file that calls configure before its first test.
set flags [list -verbose bps {*}$selection]
set env(TCLTEST_OPTIONS) $flags

# Run each file in its own process
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set pipe [open |[list $tclsh $file {*}$flags 2>@1] r]
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        append output $line \n
    }
    catch {close $pipe}
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        lappend problems "$name (crashed)"
        continue
    }

    # Split the skips into those of a constraint and those left out by -match or -skip
    set constrained 0
    if {[regexp {Number of tests skipped for each constraint:\n((?:\t\d+\t[^\n]*\n)*)} $output -> block]} {
        foreach {-> count constraint} [regexp -all -inline -line {^\t(\d+)\t(.*)$} $block] {
            if {$constraint ni {userSpecifiedSkip userSpecifiedNonMatch}} {
                incr constrained $count
            }
        }
    }
    # Without -match or -skip every skip counts against the run
    if {[dict size $selection] == 0} {
        set constrained $skipped
    }
    set left [expr {$skipped - $constrained}]
    incr selected [expr {$total - $left}]
    if {$left > 0} {
        puts "$name: $left not selected"
        incr unselected $left
    }
    if {$constrained > 0} {
        puts "$name: $constrained skipped, counted as failures"
        incr failed $constrained
        lappend problems "$name ($constrained skipped)"
    }

    incr passed $good
    foreach test [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {[string match ====* $test]} continue
        if {[dict exists $misses $test]} {
            puts "listed miss: $test ([dict get $misses $test])"
            incr missed
        } else {
            incr failed
            lappend problems $test
        }
    }
    set named [llength [regexp -all -inline {==== \S+ FAILED} $output]]
    if {$named != $bad} {
        puts "$name: $bad failed but $named named, counted as failures"
        incr failed [expr {abs($bad - $named)}]
    }
}

# Close with the totals
if {[llength $problems]} {
    puts "failed: [join $problems {, }]"
}
if {$missed} {
    puts "$missed listed misses"
}
if {$unselected} {
    puts "$unselected not selected"
}
puts "$passed passed, $failed failed"

# Fail a selection that runs nothing
if {[dict size $selection] && $selected == 0} {
    set given {}
    dict for {option value} $selection {
        lappend given "$option '$value'"
    }
    puts "[join $given] selects no test in any file"
    exit 1
}
exit [expr {$failed > 0}]
