# Test runner
set here [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set here [file normalize [lindex $argv 0]]
}
set tclsh [info nameofexecutable]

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

set passed 0
set failed 0
set missed 0
set problems {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}

# Run each file in its own process
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set pipe [open |[list $tclsh $file -verbose bp 2>@1] r]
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
    if {$skipped > 0} {
        puts "$name: $skipped skipped, counted as failures"
        incr failed $skipped
        lappend problems "$name ($skipped skipped)"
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
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
