# Test runner tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases runner]

# Run the runner on one case folder with options, keep its code and output
# An empty folder leaves the runner on its own tests folder.
proc transcript {folder args} {
    set command [list [info nameofexecutable] [file join $::root tests all.tcl]]
    if {$folder ne ""} {
        lappend command [file join $::cases $folder]
    }
    set code [catch {exec {*}$command {*}$args} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [string trim $output]]
}

# Keep the code and the last line
proc runner {folder args} {
    lassign [transcript $folder {*}$args] code output
    return [list $code [lindex [split $output \n] end]]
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

test runner-2.1 {-file runs one file of a folder with two} -body {
    transcript pair -file good.test
} -match glob -result "0 {== good.test\n*\n1 passed, 0 failed}"

test runner-2.2 {-notfile leaves a file out} -body {
    runner pair -notfile bad.test
} -result {0 {1 passed, 0 failed}}

test runner-2.3 {-match runs one test and the others are not failures} -body {
    transcript select -match select-1
} -match glob -result "0 {*one.test: 2 not selected\n2 not selected\n1 passed, 0 failed}"

test runner-2.3.1 {-match reaches a file that calls configure before its tests} -body {
    runner configured -match configured-1
} -result {0 {1 passed, 0 failed}}

test runner-2.4 {-match takes a list of patterns} -body {
    runner select -match {select-1 select-2}
} -result {1 {1 passed, 1 failed}}

test runner-2.5 {-skip leaves tests out, a list of patterns too} -body {
    list [runner bad -skip bad-2] [runner select -skip {select-2 select-3}]
} -result {{0 {1 passed, 0 failed}} {0 {1 passed, 0 failed}}}

test runner-2.6 {a test skipped by a constraint still fails under -match and -skip} -body {
    list [runner select -match select-3] [transcript select -skip select-2]
} -match glob -result {{1 {0 passed, 1 failed}} {1 {*one.test: 1 not selected*failed: one.test (1 skipped)*1 passed, 1 failed}}}

test runner-2.7 {-match or -skip that selects no test fails} -body {
    list [runner select -match nothing] [runner good -skip *]
} -result {{1 {-match 'nothing' selects no test in any file}} {1 {-skip '*' selects no test in any file}}}

test runner-2.8 {-file that selects no file fails} -body {
    list [runner pair -file none.test] [runner pair -notfile *.test]
} -match glob -result {{1 {-file 'none.test' selects no test file in *pair}} {1 {-file '\*.test' -notfile '\*.test' selects no test file in *pair}}}

test runner-2.9 {options without a folder select in the tests folder} -body {
    runner "" -file nosuch.test
} -match glob -result {1 {-file 'nosuch.test' selects no test file in */tests}}

test runner-3.1 {an unknown option fails} -body {
    transcript good -verbose bp
} -result {1 {unknown option -verbose (the runner takes -file, -notfile, -match and -skip)}}

test runner-3.2 {an option without a value fails} -body {
    list [transcript good -match] [transcript good -file -match good-1]
} -result {{1 {option -match needs a value}} {1 {option -file needs a value}}}

test runner-3.3 {a folder after the options fails} -body {
    transcript "" -match good-1 extra
} -result {1 {unexpected argument 'extra' (a test folder must come first)}}

cleanupTests
