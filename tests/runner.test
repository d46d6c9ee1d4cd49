# Test runner tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases runner]

# Run the runner on one case folder, keep its code and last line
proc runner {folder} {
    set code [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] [file join $::cases $folder]} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [lindex [split [string trim $output] \n] end]]
}

test runner-1.1 {a passing file passes} -body {
    runner good
} -result {0 {1 passed, 0 failed}}

test runner-1.2 {a failing test fails the run} -body {
    runner bad
} -result {1 {1 passed, 1 failed}}

test runner-1.3 {a file that dies before its summary fails} -body {
    runner crash
} -result {1 {0 passed, 1 failed}}

test runner-1.4 {a skipped test counts as a failure} -body {
    runner skip
} -result {1 {0 passed, 1 failed}}

test runner-1.5 {a listed miss is reported and does not fail the run} -body {
    runner miss
} -result {0 {1 passed, 0 failed}}

test runner-1.6 {a folder without tests fails} -body {
    runner .
} -match glob -result {1 {no test files in *}}

cleanupTests
