# Plateau table reducer
# Usage: tclsh reduce.tcl FULL.txt OUT.txt SOURCE
# Keeps the columns that the plateau checks and figures read, with a few
# inner nodes of the ladder, the bias and one unit.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
lappend auto_path [file join $root lib]
package require avert::linearity
lassign $argv full out source

# Name the kept columns
set keep {out vdd d0 d1 d2 d3 d4 d5 d6 d7 xdut.vb xdut.vcas xdut.fine i(vdd) i(vr1) i(vrb)
    xdut.xbias.t1 xdut.xbias.t2 xdut.xbias.t3 xdut.xbias.t4 xdut.xbias.t5 xdut.xbias.cas
    xdut.xarr.xc16.cas xdut.xarr.xc16.src xdut.xarr.xc16.src1}
for {set node 1} {$node <= 6} {incr node} {
    lappend keep xdut.xlad.n$node
}
set nets [::avert::linearity::nets [file join $root xschem trim8 trim8.sch] 3 5]
foreach line [dict get $nets lines] {
    lappend keep xdut.[string tolower $line]
}

# Write the reduced table
set plateaus [::avert::linearity::read_table $full]
dict for {code plateau} $plateaus {
    set values [dict get $plateau values]
    set kept [dict create]
    foreach name $keep {
        if {![dict exists $values $name]} {
            error "$full has no column $name"
        }
        dict set kept $name [dict get $values $name]
    }
    dict set plateaus $code values $kept
}
::avert::linearity::write_table $out $plateaus
set channel [open $out r]
set text [read $channel]
close $channel
set channel [open $out w]
puts -nonewline $channel [regsub {^[^\n]*\n} $text "# reduced by tests/cases/linearity/reduce.tcl from $source\n"]
close $channel
puts "reduce: wrote $out with [llength $keep] columns"
