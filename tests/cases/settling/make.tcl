# Hand-made traces of OUT for tests/settling.test
# Usage: tclsh make.tcl
# Writes each case's trace next to this script, around the plateaus of 127
# and 128 in plateaus.txt (reduced by tests/cases/linearity/reduce.tcl from
# a tt run of the bench). Each window is an exponential from the old
# plateau to the new one, with the changes that the case names. Deviations
# are in the LSB of plateaus.txt, times in us from the window's edge.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
lappend auto_path [file join $root lib]
package require avert::settling

set plateaus [::avert::linearity::read_table [file join $here plateaus.txt]]
foreach code {0 127 128 255} {
    set out($code) [dict get $plateaus $code values out]
}
set lsb [expr {($out(0) - $out(255)) / 255.0}]
lassign [::avert::settling::edges] up down stop
set window [expr {($down - $up) * 1e6}]

# Sample times of a window (us from its edge): every 20 ns for 2 us, then
# every 1 us, with some more
proc times {more} {
    global window
    set result {}
    for {set k 0} {$k < 100} {incr k} {
        lappend result [expr {0.02 * $k}]
    }
    for {set k 2} {$k <= round($window)} {incr k} {
        lappend result [expr {double($k)}]
    }
    return [lsort -real -unique [concat $result $more]]
}

# Deviation of an exponential step at time t (us): from start to end LSB
proc exponential {t start tau {end 0.0}} {
    return [expr {$end + ($start - $end) * exp(-$t / $tau)}]
}

# Samples of one window: script gives the deviation (LSB) from t (us)
proc samples {edge final more script} {
    global lsb
    set pairs {}
    foreach t [times $more] {
        set deviation [apply [list t $script] $t]
        lappend pairs [expr {$edge + $t * 1e-6}] [expr {$final + $deviation * $lsb}]
    }
    return $pairs
}

# Write one case: the plateau of 127 until the first edge, then both windows
# A stop time (us from the start) ends the trace there.
proc write {name up_script down_script {up_more {}} {down_more {}} {stop ""}} {
    global here out up down
    set pairs [list 0.0 $out(127) 1e-6 $out(127)]
    lappend pairs {*}[samples $up $out(128) $up_more $up_script]
    set second [samples $down $out(127) $down_more $down_script]
    # The first window's last sample is the second's first
    lappend pairs {*}[lrange $second 2 end]
    if {$stop ne ""} {
        set kept {}
        foreach {time value} $pairs {
            if {$time <= $stop * 1e-6 + 1e-15} {
                lappend kept $time $value
            }
        }
        set pairs $kept
    }
    ::avert::settling::write_wave [file join $here $name.txt] $pairs
    set channel [open [file join $here $name.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $here $name.txt] w]
    puts -nonewline $channel [regsub {^[^\n]*\n} $text "# hand-made by tests/cases/settling/make.tcl: $name\n"]
    close $channel
}

# The window from 128 back to 127 has the value of 128 at its edge, so its
# start is the deviation of the other sign
set step [expr {($out(127) - $out(128)) / $lsb}]

# A clean exponential step each way, tau 0.30 us up and 0.32 us down
write clean "exponential \$t $step 0.30" "exponential \$t [expr {-$step}] 0.32"

# Unequal settle times in both orders, and a carry glitch of 1.6 LSB on the
# slower step, 40 ns after its edge
write up_slower "expr {\$t == 0.04 ? 1.6 : \[exponential \$t $step 0.50\]}" \
    "exponential \$t [expr {-$step}] 0.30"
write down_slower "exponential \$t $step 0.30" \
    "expr {\$t == 0.04 ? -1.6 : \[exponential \$t [expr {-$step}] 0.50\]}"

# The up step leaves the band again: 0.8 LSB at 10.2 us, inside again by
# 10.4 us, so it settles at 10.2 + 0.2 x 0.3 / 0.8 = 10.275 us
write late "expr {\$t == 10.2 ? 0.8 : \[exponential \$t $step 0.30\]}" \
    "exponential \$t [expr {-$step}] 0.32" {10.2 10.4}

# The up step stops 0.8 LSB short of the plateau of 128
write never "exponential \$t $step 0.30 0.8" "exponential \$t [expr {-$step}] 0.32"

# The down step settles 0.3 LSB from the plateau of 127: inside the band,
# outside the 0.1 LSB that the end point must keep
write offset "exponential \$t $step 0.30" "exponential \$t [expr {-$step}] 0.32 0.3"

# The down step settles 0.09 and 0.11 LSB from the plateau of 127, just
# inside and just past the 0.1 LSB of the end point
foreach {name offset} {offset_inside 0.09 offset_past 0.11} {
    write $name "exponential \$t $step 0.30" "exponential \$t [expr {-$step}] 0.32 $offset"
}

# The trace stops at 40 us, 8 us into the second window
write cut "exponential \$t $step 0.30" "exponential \$t [expr {-$step}] 0.32" {} {} 40

# The trace stops 29 ns and 31 ns before the second window's end, just
# inside and just past the 30 ns (0.1 % of the window) that it may miss by
foreach {name short} {short_inside 0.029 short_past 0.031} {
    set last [expr {$window - $short}]
    write $name "exponential \$t $step 0.30" "exponential \$t [expr {-$step}] 0.32" {} [list $last] \
        [expr {$down * 1e6 + $last}]
}

# The down step drifts over its last 4 us to 0.49 and to 0.51 LSB
foreach {name drift} {ends_inside 0.49 ends_outside 0.51} {
    write $name "exponential \$t $step 0.30" \
        "expr {\[exponential \$t [expr {-$step}] 0.32\] + $drift * max(0.0, (\$t - [expr {$window - 4}]) / 4.0)}"
}

# A row with three values
set channel [open [file join $here clean.txt] r]
set lines [split [read $channel] \n]
close $channel
set row [lsearch -regexp $lines {^3e-06 }]
lset lines 0 "# hand-made by tests/cases/settling/make.tcl: garbled, clean.txt with row [expr {$row + 1}] broken"
lset lines $row "[lindex $lines $row] 1.5"
set channel [open [file join $here garbled.txt] w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "make: wrote the traces in $here (step $step LSB, LSB $lsb V)"
