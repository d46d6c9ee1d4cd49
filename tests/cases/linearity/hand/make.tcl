# Hand-built OUT tables for tests/linearity.test
# Usage: tclsh make.tcl
# Writes one table of OUT a case, next to this script, for the 67 codes that
# the linearity bench visits. OUT starts at 1.8 V and falls by 2 mV for each
# unit of weight: fine bits of 1, 2 and 4 and coarse segments of 8, with the
# changes that the case names. A carry offset moves OUT at a code 8k+7 alone,
# in units of 2 mV, upward.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. .. ..]]
lappend auto_path [file join $root lib]
package require avert::linearity

set top 1.8
set unit 0.002

# OUT of every visited code from coarse weights and carry offsets
proc table {coarse offsets} {
    global top unit
    set rows {}
    foreach code [::avert::linearity::codes] {
        set fall [expr {$code & 7}]
        for {set segment 0} {$segment < ($code >> 3)} {incr segment} {
            set fall [expr {$fall + [lindex $coarse $segment]}]
        }
        set out [expr {$top - $unit * $fall}]
        if {[dict exists $offsets $code]} {
            set out [expr {$out + $unit * [dict get $offsets $code]}]
        }
        lappend rows [format "%d %.12g" $code $out]
    }
    return $rows
}

# Coarse weights of 8 with some segments changed
proc coarse {changes} {
    set weights [lrepeat 31 8.0]
    foreach {segment weight} $changes {
        lset weights [expr {$segment - 1}] $weight
    }
    return $weights
}

# Coarse weights that grow or shrink by slope along the segments
proc bowed {slope} {
    set weights {}
    for {set segment 1} {$segment <= 31} {incr segment} {
        lappend weights [expr {8.0 + $slope * ($segment - 16)}]
    }
    return $weights
}

# Write one case
proc write {name description coarse {offsets {}}} {
    global here
    set channel [open [file join $here $name.txt] w]
    puts $channel "# written by tests/cases/linearity/hand/make.tcl: $description"
    puts $channel "code out"
    puts $channel [join [table $coarse $offsets] \n]
    close $channel
}

write carry_miss "ideal weights, the carry 63 to 64 0.25 LSB too large" [coarse {}] {63 0.25}
write carry_pair_a "ideal weights, carries at 39 and 199 off by +0.10 and -0.30 LSB" [coarse {}] {39 0.10 199 -0.30}
write carry_pair_b "ideal weights, carries at 39 and 199 off by -0.30 and +0.10 LSB" [coarse {}] {39 -0.30 199 0.10}
write coarse_7p4 "coarse segment 16 of 7.4 LSB" [coarse {16 7.4}]
write coarse_8p6 "coarse segment 16 of 8.6 LSB" [coarse {16 8.6}]
write carry_step "coarse segments 16 and 17 of 8.3 and 7.7 LSB" [coarse {16 8.3 17 7.7}]
write bow_above "coarse segments of 8 + 0.01 (k - 16) LSB, OUT above the end-point line" [bowed 0.01]
write bow_below "coarse segments of 8 - 0.01 (k - 16) LSB, OUT below the end-point line" [bowed -0.01]
puts "make: wrote 8 tables in $here"
