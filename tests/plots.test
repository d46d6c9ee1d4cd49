# Characterisation plot tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root lib avert plots.tcl]
set cases [file join $root tests cases plots]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Run the plot script and return its exit code and output
proc plots {data out} {
    set code [catch {exec [info nameofexecutable] $::script $data $out 2>@1} output options]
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

# Copy the committed tables and put one case table in place of a table
proc data_with {case table} {
    set folder [file join [temporaryDirectory] plots-data-[pid]]
    file delete -force $folder
    file copy [file join $::root data sky130] $folder
    file copy -force [file join $::cases $case] [file join $folder $table]
    return $folder
}

# SVG names that the committed tables must give
set expected {}
foreach device {nfet_01v8 pfet_01v8} {
    foreach corner {tt ss ff ss_hot} {
        lappend expected gmid_${device}_$corner.svg pelgrom_${device}_$corner.svg
    }
}
foreach corner {tt ss ff ss_hot} {
    lappend expected pelgrom_res_xhigh_po_$corner.svg
}

test plots-1.1 {the committed tables give every SVG} -setup {
    set out [file join [temporaryDirectory] plots-[pid]]
    file delete -force $out
} -body {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on the PATH"
    }
    lassign [plots [file join $root data sky130] $out] status output
    puts "plots: [llength [regexp -all -line -inline {^plots: wrote} $output]] figures written to $out"
    set written [lsort [lmap path [glob -nocomplain -directory $out *.svg] {file tail $path}]]
    set empty [lmap name $written {
        if {[file size [file join $out $name]] > 0} continue
        set name
    }]
    list $status [llength $written] [expr {$written eq [lsort $expected]}] $empty
} -cleanup {
    file delete -force $out
} -result [list 0 [llength $expected] 1 {}]

test plots-1.2 {a missing data folder fails} -body {
    plots [file join [temporaryDirectory] nodata] [file join [temporaryDirectory] plots-nodata]
} -match glob -result {1 {plots: data folder */nodata does not exist}}

test plots-1.3 {a garbled number fails} -setup {
    set data [data_with garbled.txt [file join pfet_01v8 gmid_ff.txt]]
} -body {
    plots $data [file join [temporaryDirectory] plots-garbled]
} -cleanup {
    file delete -force $data [file join [temporaryDirectory] plots-garbled]
} -match glob -result {1 {plots: */pfet_01v8/gmid_ff.txt:4: gmid_1_v '2O.9000' is not a number}}

test plots-1.4 {a table without its header row fails} -setup {
    set data [data_with headless.txt [file join res_xhigh_po mismatch_ss.txt]]
} -body {
    plots $data [file join [temporaryDirectory] plots-headless]
} -cleanup {
    file delete -force $data [file join [temporaryDirectory] plots-headless]
} -match glob -result {1 {plots: */res_xhigh_po/mismatch_ss.txt has no header row 'w_um l_um pairs *'}}

test plots-1.5 {a failing gnuplot stops the run} -setup {
    set bin [makeDirectory plots-bin]
    set fake [makeFile "#!/bin/sh\necho 'gnuplot: out of ink' >&2\nexit 1" gnuplot $bin]
    file attributes $fake -permissions 0755
    set path $env(PATH)
    set env(PATH) $bin:$path
} -body {
    plots [file join $root data sky130] [file join [temporaryDirectory] plots-failing]
} -cleanup {
    set env(PATH) $path
    removeDirectory plots-bin
    file delete -force [file join [temporaryDirectory] plots-failing]
} -match glob -result {1 {plots: gnuplot failed on */gmid_nfet_01v8_tt.gp: gnuplot: out of ink}}

test plots-1.6 {the plots are drawn with HOME empty} -body {
    set out [file join [temporaryDirectory] plots-home-[pid]]
    file delete -force $out
    set saved $::env(HOME)
    set ::env(HOME) ""
    try {
        lassign [plots [file join $::root data sky130] $out] status output
    } finally {
        set ::env(HOME) $saved
    }
    set written [llength [glob -nocomplain -directory $out *.svg]]
    file delete -force $out
    list $status $written
} -result {0 20}

cleanupTests
