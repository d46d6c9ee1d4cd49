# Schematic writer tests
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::schematic

set params {
    src_w 2.2 src_l 20 src_stack 1 cas_w 1.0 cas_l 4.0 sw_w 0.42 sw_l 0.5
    res_w 0.69 res_l 37.0 i_unit 20e-9 v_cas 0.7
}
set header "written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8"

# Report one step
proc progress {message} {
    puts "schematic: $message"
    flush stdout
}

# Emit one cell and netlist it into a fresh folder
proc netlist {cell params} {
    global root header
    set folder [exec mktemp -d]
    set path [file join $folder $cell.sch]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [::avert::schematic::text $cell $params $header]
    close $channel
    try {
        puts [exec sh [file join $root lib avert xschem_netlist.sh] $path [file join $folder out] 2>@1]
        set channel [open [file join $folder out $cell.spice]]
        set text [read $channel]
        close $channel
    } finally {
        file delete -force $folder
    }
    return $text
}

# Split the device lines of a netlist into nodes, model and parameters
proc devices {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set fields {}
        set values {}
        foreach field $rest {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set values $key $value
            } else {
                lappend fields $field
            }
        }
        dict set result $name [list [lrange $fields 0 end-1] [lindex $fields end] $values]
    }
    return $result
}

test schematic-1.1 {same parameters give the same text} -body {
    progress "determinism"
    set reordered [dict create]
    foreach key [lreverse [dict keys $params]] {
        dict set reordered $key [dict get $params $key]
    }
    set same 1
    foreach cell {trim8_unit trim8_res} {
        set first [::avert::schematic::text $cell $params $header]
        set second [::avert::schematic::text $cell $reordered $header]
        if {$first ne $second} {
            set same 0
        }
    }
    set same
} -result 1

test schematic-1.2 {first line holds the header} -body {
    progress "header line"
    set lines {}
    foreach cell {trim8_unit trim8_res} {
        set first [lindex [split [::avert::schematic::text $cell $params $header] \n] 0]
        lappend lines [expr {[string first $header $first] >= 0 && [string match "v \{xschem version=*" $first]}]
    }
    set lines
} -result {1 1}

test schematic-1.3 {an unknown cell fails} -body {
    progress "unknown cell"
    ::avert::schematic::text trim8_bogus $params $header
} -returnCodes error -result "no schematic generator for cell trim8_bogus"

test schematic-1.4 {a missing parameter fails} -body {
    progress "missing parameter"
    ::avert::schematic::text trim8_unit [dict remove $params sw_l] $header
} -returnCodes error -result "schematic of trim8_unit needs parameter sw_l"

test schematic-1.5 {a resistor width the kit lacks fails} -body {
    progress "resistor width"
    ::avert::schematic::text trim8_res [dict replace $params res_w 0.5] $header
} -returnCodes error -match glob -result "schematic of trim8_res: res_w 0.5 is not a res_xhigh_po width of the kit*"

test schematic-1.6 {a header over two lines fails} -body {
    progress "two-line header"
    ::avert::schematic::text trim8_unit $params "written by\navert emit"
} -returnCodes error -match glob -result "schematic header must be one line*"

test schematic-1.7 {a stack count that is not whole fails} -body {
    progress "stack count"
    ::avert::schematic::text trim8_unit [dict replace $params src_stack 1.5] $header
} -returnCodes error -result "schematic of trim8_unit: src_stack must be a whole number of at least 1, got '1.5'"

test schematic-2.1 {trim8_unit netlists with its ports and devices} -body {
    progress "netlisting trim8_unit through xschem"
    set text [netlist trim8_unit $params]
    set found [regexp -line -inline {^\.subckt .*$} $text]
    foreach name {Msrc Mcas Mon Moff} {
        lassign [dict get [devices $text] $name] pins model values
        lappend found $name $pins $model \
            [dict get $values W] [dict get $values L] [dict get $values nf]
    }
    set found
} -result [list ".subckt trim8_unit VB VCAS ON ONB OUT DUMP VSS" \
    Msrc {src VB VSS VSS} sky130_fd_pr__nfet_01v8 2.2 20 1 \
    Mcas {cas VCAS src VSS} sky130_fd_pr__nfet_01v8 1 4 1 \
    Mon {OUT ON cas VSS} sky130_fd_pr__nfet_01v8 0.42 0.5 1 \
    Moff {DUMP ONB cas VSS} sky130_fd_pr__nfet_01v8 0.42 0.5 1]

test schematic-2.2 {trim8_res netlists with its ports and resistor} -body {
    progress "netlisting trim8_res through xschem"
    set text [netlist trim8_res $params]
    set found [regexp -line -inline {^\.subckt .*$} $text]
    lassign [dict get [devices $text] R1] pins model values
    lappend found $pins $model [dict get $values L]
} -result [list ".subckt trim8_res A B VSS" {A B VSS} sky130_fd_pr__res_xhigh_po_0p69 37]

test schematic-2.3 {a garbled schematic fails and leaves no netlist} -body {
    progress "netlisting a garbled schematic"
    set folder [exec mktemp -d]
    set code [catch {exec sh [file join $root lib avert xschem_netlist.sh] \
        [file join $root tests cases garbled.sch] [file join $folder out] 2>@1} message]
    set left [glob -nocomplain -directory [file join $folder out] *]
    file delete -force $folder
    list $code [regexp {xschem_netlist: (xschem exited|xschem reported|the netlist)} $message] $left
} -result {1 1 {}}

test schematic-2.4 {a missing schematic fails} -body {
    catch {exec sh [file join $root lib avert xschem_netlist.sh] \
        [file join $root tests cases no_such.sch] [file join $root build tests out] 2>@1} message
    set message
} -match glob -result {*no_such.sch does not exist*}

# Follow the source stack from VSS up through the devices gated by VB
proc source_stack {text} {
    set parts [dict filter [devices $text] script {name device} {
        expr {[lindex $device 0 1] eq "VB"}
    }]
    set node VSS
    set chain {}
    while {1} {
        set next [dict filter $parts script {name device} {
            expr {[lindex $device 0 2] eq $node}
        }]
        if {[dict size $next] != 1} {
            break
        }
        dict for {name device} $next {
            lassign $device pins model values
            lappend chain [list $model [dict get $values W] [dict get $values L] [lindex $pins 3]]
            set node [lindex $pins 0]
            set parts [dict remove $parts $name]
        }
    }
    return [list $chain $node [dict size $parts]]
}

test schematic-2.5 {a stack of three netlists as three series parts under src} -body {
    progress "netlisting trim8_unit with a source stack of three"
    set text [netlist trim8_unit [dict replace $params src_w 0.75 src_l 45 src_stack 3]]
    lassign [source_stack $text] chain top left
    lassign [dict get [devices $text] Mcas] cascode
    list $chain $top $left [lindex $cascode 2]
} -result [list [lrepeat 3 {sky130_fd_pr__nfet_01v8 0.75 15 VSS}] src 0 src]

test schematic-2.6 {a stack of one keeps the single source under src} -body {
    progress "source stack of one"
    lassign [source_stack [netlist trim8_unit $params]] chain top left
    list $chain $top $left
} -result {{{sky130_fd_pr__nfet_01v8 2.2 20 VSS}} src 0}

# Emit every view of a configuration and netlist one cell
proc netlist_all {cell params {extra {}}} {
    global root header
    package require avert::emit
    set folder [exec mktemp -d]
    try {
        ::avert::emit::run $params $folder [file join $folder magic] $header
        foreach path $extra {
            file copy $path $folder
        }
        set path [file join $folder $cell.sch]
        puts [exec sh [file join $root lib avert xschem_netlist.sh] $path [file join $folder out] 2>@1]
        set channel [open [file join $folder out $cell.spice]]
        set text [read $channel]
        close $channel
    } finally {
        file delete -force $folder
    }
    return $text
}

# Return the lines of one subckt, joined where they continue
proc subckt {text name} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $name\\M" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$inside && [string match .ends* $line]} {
            break
        }
    }
    return $lines
}

package require avert::config
set trim8 [::avert::config::read [file join $root cfg trim8.tcl]]
set whole [netlist_all trim8 $trim8]

test schematic-3.1 {the array holds 38 units and 34 dummies on their own nets} -body {
    progress "array nets"
    set units {}
    set dummies 0
    foreach line [lrange [subckt $whole trim8_array] 1 end-1] {
        if {[string match *PININFO* $line]} continue
        set fields [lrange $line 1 end-1]
        switch -- [lindex $line end] {
            trim8_dummy {
                incr dummies
                if {$fields ne "VSS"} {
                    lappend units bad
                }
            }
            trim8_unit {
                lassign $fields vb vcas on off drain dump vss
                lappend units [list $vb $vcas $on $off $drain $dump $vss]
            }
        }
    }
    set gates {}
    set bad [expr {"bad" in $units}]
    foreach unit $units {
        lassign $unit vb vcas on off drain dump vss
        set complement [regsub {^C(\d+)$} [regsub {^(F\d+)$} $on {\1B}] {CB\1}]
        if {$vb ne "VB" || $vcas ne "VCAS" || $dump ne "VDD" || $vss ne "VSS" || $complement ne $off
                || ($drain ne "OUT" && ![string match F* $on]) || ($drain ne "FINE" && [string match F* $on])} {
            set bad 1
        }
        dict incr gates $on
    }
    set counts [lsort -unique [lmap segment [lsearch -all -inline [dict keys $gates] C*] {dict get $gates $segment}]]
    list [llength $units] $dummies [llength [lsearch -all -inline [dict keys $gates] C*]] $counts \
        [dict get $gates F1] [dict get $gates F2] [dict get $gates F4] $bad
} -result {38 34 31 1 1 2 4 0}

test schematic-3.2 {the dummy ties every terminal to VSS, the stack's inner nodes included} -body {
    progress "dummy"
    set lines [subckt $whole trim8_dummy]
    set nets {}
    foreach line [lrange $lines 2 end-1] {
        lappend nets {*}[lrange $line 1 4]
    }
    list [lindex $lines 0] [llength [lrange $lines 2 end-1]] [lsort -unique $nets]
} -result {{.subckt trim8_dummy VSS} 6 VSS}

test schematic-3.3 {the ladder has R1 between VDD and FINE and seven units to OUT} -body {
    progress "ladder"
    set chain {}
    set shorted 0
    foreach line [lrange [subckt $whole trim8_ladder] 2 end-1] {
        lassign $line name a b body cell
        if {$a eq "VSS" && $b eq "VSS"} {
            incr shorted
        } else {
            dict set chain $a $b
        }
    }
    set node FINE
    set steps 0
    while {[dict exists $chain $node] && $steps < 20} {
        set node [dict get $chain $node]
        incr steps
    }
    list [dict get $chain VDD] $steps $node $shorted
} -result {FINE 7 OUT 2}

test schematic-3.4 {the top cell has the block's ports and four subcells} -body {
    progress "top cell"
    set lines [subckt $whole trim8]
    set cells {}
    foreach line [lrange $lines 2 end-1] {
        lappend cells [lindex $line 0] [lindex $line end]
    }
    list [lindex $lines 0] $cells
} -result {{.subckt trim8 D0 D1 D2 D3 D4 D5 D6 D7 OUT VDD VSS} {xdec trim8_decoder xarr trim8_array xlad trim8_ladder xbias trim8_bias}}

test schematic-3.4.1 {a configuration with an output capacitor draws it from OUT to VSS} -body {
    progress "top cell with an output capacitor"
    set lines [subckt [netlist_all trim8 [dict merge $trim8 {cout_w 1.15 cout_l 20 cout_m 2}]] trim8]
    lsearch -all -inline -glob $lines XMcout*
} -result {{XMcout VSS OUT VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=1.15 nf=1 m=2}}

test schematic-3.5 {every symbol lists its pins in the order of its subckt} -body {
    progress "symbol pin order"
    set wrong {}
    foreach cell {trim8_unit trim8_res trim8_dummy trim8_array trim8_ladder trim8_bias trim8_decoder trim8} {
        set pins [lmap {kind net} [::avert::schematic::pins_of $cell $trim8] {set net}]
        set symbol [::avert::schematic::symbol $cell $trim8 $header]
        set boxes [regexp -all -inline -line {^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) } $symbol]
        set names [lmap {all name} $boxes {set name}]
        set ports [lrange [lindex [subckt $whole $cell] 0] 2 end]
        if {$names ne $pins || $names ne $ports} {
            lappend wrong $cell
        }
    }
    set wrong
} -result {}

test schematic-3.6 {the trim8 symbol drops into a user's schematic beside a kit capacitor} -body {
    progress "trim8 symbol in a user's schematic"
    set text [netlist_all user $trim8 [list [file join $root tests cases symbol user.sch]]]
    regsub -all {\n\+} $text { } text
    list [regexp -line -inline {^xtrim .*$} $text] [regexp -line -inline {^XC1 .*$} $text] \
        [regexp -line -inline {^\.subckt trim8 .*$} $text]
} -result {{{xtrim CODE[0] CODE[1] CODE[2] CODE[3] CODE[4] CODE[5] CODE[6] CODE[7] TUNE VPWR VGND trim8}} {{XC1 TUNE VGND sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1}} {{.subckt trim8 D0 D1 D2 D3 D4 D5 D6 D7 OUT VDD VSS}}}

test schematic-3.7 {an array plan the generator can't place fails} -body {
    ::avert::schematic::text trim8_array [dict replace $trim8 fine 2] $header
} -returnCodes error -result {array plan: the fine bits are placed for 3 fine bits only, got 2}

test schematic-3.8 {an array without bits fails} -body {
    ::avert::schematic::text trim8_array [dict remove $trim8 bits] $header
} -returnCodes error -result {schematic of trim8_array needs parameter bits}

# Netlist the committed trim8 from a scratch folder outside the repository
# Return the exit code, xschem's complaints, whether a netlist with the
# subcells was written and whether the folder lies inside the project.
proc netlist_outside {rcfile} {
    global root
    set folder [exec mktemp -d]
    set here [pwd]
    try {
        file mkdir [file join $folder home .xschem]
        cd $folder
        progress "netlisting trim8 in $folder with --rcfile $rcfile"
        set code [catch {exec env HOME=[file join $folder home] xschem -n -s -q -x -r \
            -o [file join $folder out] --rcfile $rcfile [file join $root xschem trim8 trim8.sch] \
            </dev/null 2>@1} log]
        set text ""
        set path [file join $folder out trim8.spice]
        if {[file exists $path]} {
            set channel [open $path]
            set text [read $channel]
            close $channel
        }
    } finally {
        cd $here
        file delete -force $folder
    }
    set complaints [regexp -all -inline -line {^.*(?:Symbol not found|IS MISSING).*$} "$log\n$text"]
    set written [expr {[regexp -line {^\.subckt trim8_decoder } $text] && [regexp -line {^xdec } $text]}]
    return [list $code $complaints $written [string match [file join $root *] $folder]]
}

test schematic-4.1 {the project's xschemrc netlists trim8 from outside the repository} -body {
    netlist_outside [file join $root xschem xschemrc]
} -result {0 {} 1 0}

test schematic-4.2 {a wrong rc file path writes no netlist} -body {
    lassign [netlist_outside [file join $root xschem no_such_xschemrc]] code complaints written
    list [expr {$code != 0}] $written
} -result {1 0}

test schematic-4.3 {the kit's xschemrc alone misses the project's symbols} -body {
    lassign [netlist_outside $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc] code complaints written
    list [expr {$code != 0}] [expr {[llength $complaints] > 0}]
} -result {1 1}

test schematic-4.4 {the build's netlister gives the same netlist with HOME empty or unset} -body {
    global root
    set folder [exec mktemp -d]
    set script [file join $root lib avert xschem_netlist.sh]
    set schematic [file join $root xschem trim8 trim8_unit.sch]
    set texts {}
    try {
        foreach {name environment} {set {} empty {HOME=} unset {-u HOME}} {
            progress "netlisting trim8_unit with HOME $name"
            exec env {*}$environment sh $script $schematic [file join $folder $name] 2>@1
            set channel [open [file join $folder $name trim8_unit.spice]]
            lappend texts [read $channel]
            close $channel
        }
    } finally {
        file delete -force $folder
    }
    list [llength $texts] [expr {[lindex $texts 0] eq [lindex $texts 1]}] [expr {[lindex $texts 0] eq [lindex $texts 2]}]
} -result {3 1 1}

cleanupTests
