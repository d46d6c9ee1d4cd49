# Layout picture tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root lib avert picture.py]
set cases [file join $root tests cases picture]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cells [file join [temporaryDirectory] picture-cells-[pid]]

# Name the Python that has the klayout module, or fail the test
proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set; it must name a Python that has the klayout module"
    }
    return $::env(PYTHON_EXE)
}

# Run a program and return its exit code and output
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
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

# Draw the test cells once and return the path of one
proc cell {name} {
    if {![file isdirectory $::cells]} {
        lassign [run [python] [file join $::cases cells.py] $::cells] status output
        if {$status} {
            file delete -force $::cells
            error "cells.py failed: $output"
        }
        puts "picture: drew the test cells in $::cells"
    }
    return [file join $::cells $name.gds]
}

# Name the picture of a cell in the test folder
proc png {name} {
    return [file join [temporaryDirectory] picture-[pid]-$name.png]
}

# Draw a picture of a cell into the test folder
proc picture {name args} {
    set png [png $name]
    file delete $png
    return [run [python] $::script {*}$args [cell $name] $png]
}

# Read the width and height from a PNG header
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG" || [binary scan $header x16IuIu width height] != 2} {
        error "$path is not a PNG file"
    }
    return [list $width $height]
}

test picture-1.1 {a small cell gives a PNG of the asked width} -body {
    lassign [picture small --width 400] status output
    puts $output
    list $status [png_size [png small]] $output
} -match glob -result {0 {400 306} {picture: wrote */picture-*-small.png (400 x 306 px, * kB), small 4.00 x 2.40 um}}

test picture-1.2 {the width is 1200 pixels unless given} -body {
    lassign [picture small] status output
    list $status [lindex [png_size [png small]] 0]
} -result {0 1200}

test picture-1.3 {a wide cell sets the height from its shape} -body {
    lassign [picture wide --width 400] status output
    list $status [png_size [png wide]]
} -result {0 {400 144}}

test picture-1.4 {a tall cell is drawn no taller than the width} -body {
    lassign [picture tall --width 400] status output
    list $status [png_size [png tall]]
} -result {0 {400 400}}

test picture-1.5 {metal drawn only in a child cell is shown} -body {
    lassign [picture nested --width 400] status output
    set count [lindex [run [python] [file join $cases pixels.py] [png nested] 0000ff] 1]
    puts "picture: $count met1 pixels"
    list $status [expr {$count > 1000}]
} -result {0 1}

test picture-2.1 {a width of 100 pixels is drawn} -body {
    lassign [picture small --width 100] status output
    list $status [lindex [png_size [png small]] 0]
} -result {0 100}

test picture-2.2 {a width of 99 pixels fails} -body {
    picture small --width 99
} -match glob -result {2 {*picture: error: argument --width: width 99 is outside 100 to 8000 pixels}}

test picture-2.3 {a width of 8000 pixels is drawn} -body {
    lassign [picture wide --width 8000] status output
    list $status [lindex [png_size [png wide]] 0]
} -result {0 8000}

test picture-2.4 {a width of 8001 pixels fails} -body {
    picture small --width 8001
} -match glob -result {2 {*picture: error: argument --width: width 8001 is outside 100 to 8000 pixels}}

test picture-2.5 {a width that is not a number fails} -body {
    picture small --width 12OO
} -match glob -result {2 {*picture: error: argument --width: width '12OO' is not a whole number of pixels}}

test picture-2.6 {a picture at the size limit is not flagged} -body {
    lassign [picture small --width 400] status output
    set bytes [file size [png small]]
    lassign [picture small --width 400 --limit $bytes] status output
    list $status [string match *commit* $output]
} -result {0 0}

test picture-2.7 {a picture one byte over the size limit is flagged} -body {
    lassign [picture small --width 400] status output
    set bytes [file size [png small]]
    lassign [picture small --width 400 --limit [expr {$bytes - 1}]] status output
    list $status $output
} -match glob -result {0 {picture: wrote * kB, too large to commit), small 4.00 x 2.40 um}}

test picture-3.1 {a missing GDS fails} -body {
    set png [png missing]
    run [python] $script [file join [temporaryDirectory] nothing.gds] $png
} -match glob -result {1 {picture: GDS file */nothing.gds does not exist}}

test picture-3.2 {a file that is not GDS fails} -body {
    picture garbled
} -match glob -result {1 {picture: GDS file */garbled.gds cannot be read (Stream has unknown format: *)}}

test picture-3.3 {a GDS cut short fails} -body {
    picture truncated
} -match glob -result {1 {picture: GDS file */truncated.gds cannot be read (Unexpected end-of-file *)}}

test picture-3.4 {an empty top cell fails} -body {
    list {*}[picture empty] [file exists [png empty]]
} -match glob -result {1 {picture: top cell empty of */empty.gds is empty} 0}

test picture-3.5 {a top cell that holds only a label fails} -body {
    picture label
} -match glob -result {1 {picture: top cell label of */label.gds has no area (0.000 x 0.000 um)}}

test picture-3.6 {a GDS with two top cells fails} -body {
    picture two
} -match glob -result {1 {picture: GDS file */two.gds has 2 top cells (first, second), not one}}

test picture-3.7 {an unset PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        picture small
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {1 {picture: PDK_ROOT is not set; point it at the folder that holds sky130A}}

test picture-3.8 {a kit without the KLayout layer properties fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [makeDirectory picture-kit]
    try {
        picture small
    } finally {
        set ::env(PDK_ROOT) $saved
        removeDirectory picture-kit
    }
} -match glob -result {1 {picture: the kit's layer properties */picture-kit/sky130A/libs.tech/klayout/tech/sky130A.lyp do not exist}}

file delete -force $cells {*}[glob -nocomplain -directory [temporaryDirectory] picture-[pid]-*.png]
cleanupTests
