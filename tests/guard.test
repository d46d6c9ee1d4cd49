# Guard ring check tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases guard]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

testConstraint magic [expr {[info exists env(PDK_ROOT)] && [auto_execok magic] ne ""}]
if {![testConstraint magic]} {
    puts "guard: Magic or PDK_ROOT is missing, so the guard ring checks cannot run"
    exit 1
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Report one step
proc progress {message} {
    puts "guard: $message"
    flush stdout
}

# Make an empty scratch folder
proc scratch {name} {
    set folder [file join [temporaryDirectory] guard-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Build one case script with Magic into a folder
proc build {cell folder {script ""}} {
    global root cases rcfile env
    if {$script eq ""} {
        set script [file join $cases $cell.tcl]
    }
    set env(AVERT_CELL) $cell
    set env(AVERT_SRC) $script
    set env(AVERT_MAGDIR) [file join $folder mag]
    set env(AVERT_GDSDIR) [file join $folder gds]
    set code [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root lib avert magic_build.tcl] \
        </dev/null 2>@1} log]
    foreach name {AVERT_CELL AVERT_SRC AVERT_MAGDIR AVERT_GDSDIR} {
        unset env($name)
    }
    if {$code} {
        error "magic failed on $cell: [join [lrange [split $log \n] end-10 end] \n]"
    }
}

# Build every case layout once, the placed ring after the ring it places
proc layouts {} {
    global built
    if {![info exists built]} {
        progress "building the case layouts with Magic"
        set folder [scratch cases]
        foreach cell {guard_ring guard_gap guard_label guard_outside guard_two guard_placed} {
            build $cell $folder
        }
        set built $folder
    }
    return $built
}

# Run the check on one cell
# Returns the exit status and the last line the check printed.
proc check {cell magdir netlist} {
    global root rcfile env
    progress "checking $cell against [file tail $netlist]"
    set env(AVERT_CELL) $cell
    set env(AVERT_MAGDIR) $magdir
    set env(AVERT_NETLIST) $netlist
    set code [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root lib avert check_guard.tcl] \
        </dev/null 2>@1} log options]
    foreach name {AVERT_CELL AVERT_MAGDIR AVERT_NETLIST} {
        unset env($name)
    }
    set status 0
    if {$code} {
        set status -1
        lassign [dict get $options -errorcode] kind - child
        if {$kind eq "CHILDSTATUS"} {
            set status $child
        }
    }
    set lines [regexp -all -inline -line {^check-guard: .*$} $log]
    return [list $status [lindex $lines end]]
}

test guard-1.1 {a closed ring around both nfets, labelled VSS, passes} -body {
    set folder [layouts]
    check guard_ring [file join $folder mag] [file join $cases guard_ring.spice]
} -result {0 {check-guard: pass}}

test guard-1.2 {a gap of one tap width in the ring fails and is located} -body {
    set folder [layouts]
    check guard_gap [file join $folder mag] [file join $cases guard_gap.spice]
} -result {1 {check-guard: FAIL: the p+ tap under the VSS label encloses nothing, so the ring has a gap (the flood got in at (4, 4.85) um)}}

test guard-1.3 {a VSS label on metal beside the ring fails} -body {
    set folder [layouts]
    check guard_label [file join $folder mag] [file join $cases guard_label.spice]
} -result {1 {check-guard: FAIL: the VSS label at (8.75, 1.5) um lies on no p+ tap}}

test guard-1.4 {an nfet outside the ring fails} -body {
    set folder [layouts]
    check guard_outside [file join $folder mag] [file join $cases guard_outside.spice]
} -result {1 {check-guard: FAIL: 1 of 3 devices lie outside the ring, the first at (10.25, 2.21) um}}

test guard-1.5 {only the labelled one of two closed rings counts} -body {
    set folder [layouts]
    check guard_two [file join $folder mag] [file join $cases guard_two.spice]
} -result {1 {check-guard: FAIL: 1 of 3 devices lie outside the ring, the first at (13.25, 2.21) um}}

test guard-1.6 {a VSS label inside a subcell does not count for the top cell} -body {
    set folder [layouts]
    check guard_placed [file join $folder mag] [file join $cases guard_placed.spice]
} -result {1 {check-guard: FAIL: guard_placed has no VSS label of its own}}

test guard-2.1 {a cell with no layout fails} -body {
    set folder [layouts]
    check guard_none [file join $folder mag] [file join $cases guard_ring.spice]
} -match glob -result {1 {check-guard: FAIL: the layout */mag/guard_none.mag is missing}}

test guard-2.2 {a layout that is not a Magic file fails} -setup {
    set folder [scratch unreadable]
    file mkdir [file join $folder mag]
    set channel [open [file join $folder mag guard_ring.mag] w]
    puts $channel "rect 0 0 10 10"
    close $channel
} -body {
    check guard_ring [file join $folder mag] [file join $cases guard_ring.spice]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {check-guard: FAIL: the layout */mag/guard_ring.mag is not a Magic file}}

test guard-2.3 {a netlist cut short inside its subckt fails} -body {
    set folder [layouts]
    check guard_ring [file join $folder mag] [file join $cases guard_ring_garbled.spice]
} -match glob -result {1 {check-guard: FAIL: the netlist */guard_ring_garbled.spice ends inside .subckt guard_ring}}

test guard-2.4 {a missing netlist fails} -body {
    set folder [layouts]
    check guard_ring [file join $folder mag] [file join $cases guard_none.spice]
} -match glob -result {1 {check-guard: FAIL: the netlist */guard_none.spice is missing}}

test guard-2.5 {a schematic with one transistor more than the layout fails} -body {
    set folder [layouts]
    check guard_ring [file join $folder mag] [file join $cases guard_ring_extra.spice]
} -result {1 {check-guard: FAIL: the ring encloses 2 transistors but the schematic holds 3}}

test guard-3.1 {the committed array passes and the ring-removed fault fails} -body {
    progress "building the committed array and its ring-removed copy with Magic"
    set result {}
    foreach variant {clean removed} {
        set folder [scratch array-$variant]
        foreach cell {trim8_unit trim8_dummy trim8_array} {
            file copy [file join $root magic trim8 $cell.tcl] $folder
        }
        if {$variant eq "removed"} {
            exec patch -s -d $folder -p3 -i [file join $root tests faults guard_ring_removed.patch]
        }
        foreach cell {trim8_unit trim8_dummy trim8_array} {
            build $cell $folder [file join $folder $cell.tcl]
        }
        lappend result {*}[check trim8_array [file join $folder mag] \
            [file join $root build netlist trim8_array.spice]]
        file delete -force $folder
    }
    set result
} -result {0 {check-guard: pass} 1 {check-guard: FAIL: the VSS label at (0.9, 36.56) um lies on no p+ tap}}

if {[info exists built]} {
    file delete -force $built
}
cleanupTests
