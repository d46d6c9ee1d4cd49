# trim8 settling bench
package provide avert::settling 0.1
package require avert::ngspice
package require avert::rawfile
package require avert::linearity

namespace eval ::avert::settling {
    # Codes of the checked plateaus: both end points for the LSB, and both
    # sides of the mid-code carry
    variable codes {0 127 128 255}

    # The step: from code 127 to 128 at the first edge, back at the second
    variable low 127
    variable high 128

    # Times of the transient (s): the first edge, the length of each window
    # and the input edge. A window is more than 7 time constants of a 4 pF
    # load on the 941 kOhm output.
    variable first 2e-6
    variable window 30e-6
    variable rise 1e-9

    # Load on OUT (F)
    variable load 1e-12

    # Transient options, print step and largest step (s)
    variable options "reltol=1e-4 vntol=1e-8 abstol=1e-14 klu method=gear"
    variable print 10e-9
    variable largest 100e-9

    # Settling band and the end point's bound against the plateau (LSB)
    variable band 0.5
    variable agreement 0.1

    # Fewest samples in a window
    variable fewest 20

    # A sample belongs to a window this close to its ends (s), and the last
    # one must lie within this share of the window of its end
    variable slack 1e-12
    variable reach 1e-3

    # Files of a run folder
    variable table plateaus.txt
    variable wave waveform.txt

    # Figures in the order printed
    variable printed {settle_us settle_up_us settle_down_us glitch_lsb glitch_up_lsb glitch_down_lsb lsb_mv
        tau_us hand_settle_us cpu_s fallback_codes}
}

# Times of the two edges and of the stop (s)
proc ::avert::settling::edges {} {
    variable first
    variable window
    return [list $first [expr {$first + $window}] [expr {$first + 2 * $window}]]
}

# Write the transient deck: code 127 from its checked plateau, 128 at the
# first edge and 127 again at the second
# start is a dict of code and values, as ::avert::linearity::state_lines
# takes it.
proc ::avert::settling::deck {header netlist settings ports start} {
    variable low
    variable high
    variable rise
    variable load
    variable options
    variable print
    variable largest
    if {[dict get $start code] != $low} {
        error "the transient starts from the plateau of code $low, not [dict get $start code]"
    }
    lassign [edges] up down stop
    set deck [list "* trim8 settling: code $low to $high and back, [format %g [expr {$load * 1e12}]] pF on OUT" \
        ".include $header" ".include $netlist" "" \
        "* reltol 1e-4 and 100 ns steps give the settle times within 0.001 us of a run" \
        "* at reltol 1e-6 and 50 ns steps" \
        ".option $options" "" \
        "* Supply through a 0 V source, so i(vdd) is the current drawn" \
        "Vsupply supply 0 {vdd}" "Vdd supply vdd 0" "" \
        "* Inputs: $low, then $high from [format %g $up] s, then $low from [format %g $down] s,\
            [format %g [expr {$rise * 1e9}]] ns edges"]
    for {set bit 0} {$bit < 8} {incr bit} {
        set a [expr {($low >> $bit) & 1}]
        set b [expr {($high >> $bit) & 1}]
        lappend deck [format "Vd%d d%d 0 pwl(0 {vdd*%d} %.10g {vdd*%d} %.10g {vdd*%d} %.10g {vdd*%d} %.10g {vdd*%d})" \
            $bit $bit $a $up $a [expr {$up + $rise}] $b $down $b [expr {$down + $rise}] $a]
    }
    lappend deck "" "XDUT [::avert::linearity::instance $ports] [dict get $settings block]" \
        "Cload out 0 [format %g $load]" "" \
        "* Lone resistors, whose currents the plateau checks of the end points read" \
        {*}[::avert::linearity::lone_resistors $settings] "" \
        {*}[::avert::linearity::state_lines .ic $start] "" \
        {*}[::avert::linearity::control [format "tran %g %g 0 %g" $print $stop $largest]]
    return "[join $deck \n]\n"
}

# Time and OUT of every point of a rawfile, as a flat list
proc ::avert::settling::trace {raw} {
    set time [::avert::rawfile::index $raw time]
    set out [::avert::rawfile::index $raw out]
    if {$time < 0 || $out < 0} {
        error "the transient's rawfile has no time or no out vector"
    }
    set pairs {}
    for {set point 0} {$point < [dict get $raw points]} {incr point} {
        lappend pairs [::avert::rawfile::value $raw $point $time] [::avert::rawfile::value $raw $point $out]
    }
    return $pairs
}

# Index of the last sample at or before a time, or -1
proc ::avert::settling::last_before {pairs time} {
    variable slack
    set result -1
    set index 0
    foreach {t value} $pairs {
        if {$t > $time + $slack} {
            break
        }
        set result $index
        incr index
    }
    return $result
}

# Check the end point of each window of a transient with the plateau checks
# of the linearity bench, so that a figure only comes from a physical run.
# The rawfile needs its kept columns (dict set raw kept
# [::avert::linearity::kept $raw]), which ::avert::linearity::simulate sets.
# Returns the trace of OUT.
proc ::avert::settling::checked_trace {raw lines fine} {
    variable low
    variable high
    set pairs [trace $raw]
    lassign [edges] up down stop
    foreach end [list $down $stop] code [list $high $low] name {up down} {
        set point [last_before $pairs $end]
        if {$point < 0} {
            error "the transient holds no point before [format %g $end] s"
        }
        set problem [::avert::linearity::check $code [::avert::linearity::point_values $raw $point] $lines $fine]
        if {$problem ne ""} {
            error "the end point of the step $name at [format %g [lindex $pairs [expr {2 * $point}]]] s fails\
                the plateau checks: $problem"
        }
    }
    return $pairs
}

# Samples of a trace between two times, both included
proc ::avert::settling::window {pairs from to} {
    variable slack
    variable reach
    set result {}
    foreach {time value} $pairs {
        if {$time >= $from - $slack && $time <= $to + $slack} {
            lappend result $time $value
        }
    }
    if {![llength $result]} {
        error [format "the trace holds no sample from %g s to the window's end at %g s" $from $to]
    }
    set end [lindex $result end-1]
    if {$end < $to - $reach * ($to - $from)} {
        error [format "the trace stops at %g s, short of the window's end at %g s" $end $to]
    }
    return $result
}

# Settle time and glitch of one window
# pairs: time and value of each sample from the edge to the window's end.
# The settle time is the last time the trace lies outside the band of
# ±0.5 LSB around the final value, with the crossing back into the band
# interpolated linearly between the two samples, measured from the edge.
# The glitch is the largest |value - final| over the window. Returns a dict
# of settle (s) and glitch (LSB); a trace whose last sample lies outside
# the band fails.
proc ::avert::settling::extract {pairs edge final lsb} {
    variable band
    variable fewest
    if {[llength $pairs] % 2} {
        error "the window's samples are not pairs of time and value"
    }
    foreach value [list $edge $final $lsb] name {"the edge time" "the final value" "the LSB"} {
        if {![::avert::ngspice::number $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {$lsb <= 0} {
        error "the LSB $lsb is not positive"
    }
    set count [expr {[llength $pairs] / 2}]
    if {$count < $fewest} {
        error "the window holds $count samples, fewer than $fewest"
    }
    set limit [expr {$band * $lsb}]
    set glitch 0.0
    set outside -1
    set index 0
    foreach {time value} $pairs {
        if {![::avert::ngspice::number $time]} {
            error "sample $index: the time '$time' is not a number"
        }
        if {![::avert::ngspice::number $value]} {
            error "sample $index at $time s: the value '$value' is not a number"
        }
        if {$index && $time <= $previous} {
            error "sample $index: the time $time s does not follow $previous s"
        }
        set deviation [expr {abs($value - $final)}]
        if {$deviation > $glitch} {
            set glitch $deviation
        }
        if {$deviation > $limit} {
            set outside $index
        }
        set previous $time
        incr index
    }
    if {$outside == $count - 1} {
        lassign [lrange $pairs end-1 end] time value
        error [format "has not settled: the last sample, at %g s, lies %.4g LSB from the final value, outside ±%g LSB" \
            $time [expr {($value - $final) / $lsb}] $band]
    }
    if {$outside < 0} {
        set settle 0.0
    } else {
        lassign [lrange $pairs [expr {2 * $outside}] [expr {2 * $outside + 3}]] t0 v0 t1 v1
        set e0 [expr {$v0 - $final}]
        set e1 [expr {$v1 - $final}]
        set bound [expr {$e0 > 0 ? $limit : -$limit}]
        set settle [expr {$t0 + ($t1 - $t0) * ($e0 - $bound) / ($e0 - $e1) - $edge}]
    }
    return [dict create settle $settle glitch [expr {$glitch / $lsb}]]
}

# Figures of a trace from the checked plateaus
# points: ::avert::linearity::plateau_points of the plateaus of 0, 127, 128
# and 255.
proc ::avert::settling::figures {pairs points settings} {
    variable low
    variable high
    variable agreement
    variable load
    variable band
    foreach code {0 127 128 255} {
        if {![dict exists $points $code]} {
            error "no plateau for code $code"
        }
        set out($code) [dict get $points $code out]
    }
    set lsb [expr {($out(0) - $out(255)) / 255.0}]
    if {$lsb <= 0} {
        error "OUT does not fall from code 0 to code 255, so there is no LSB"
    }
    lassign [edges] up down stop
    set result [dict create]
    foreach name {up down} edge [list $up $down] end [list $down $stop] from [list $low $high] to [list $high $low] {
        set samples [window $pairs $edge $end]
        if {[catch {extract $samples $edge $out($to) $lsb} measured]} {
            error "the step $name from $from to $to: $measured"
        }
        set last [lindex $samples end]
        set apart [expr {abs($last - $out($to)) / $lsb}]
        if {$apart > $agreement} {
            error [format "the step %s from %d to %d ends at %.9g V, %.4g LSB from the plateau of %d at %.9g V,\
                more than %g LSB" $name $from $to $last $apart $to $out($to) $agreement]
        }
        dict set result settle_${name}_us [expr {[dict get $measured settle] * 1e6}]
        dict set result glitch_${name}_lsb [dict get $measured glitch]
    }
    dict set result settle_us [expr {max([dict get $result settle_up_us], [dict get $result settle_down_us])}]
    dict set result glitch_lsb [expr {max([dict get $result glitch_up_lsb], [dict get $result glitch_down_lsb])}]
    dict set result lsb_mv [expr {$lsb * 1e3}]

    # Hand figure: R1 and the R2 of 2^fine - 1 units of R1 lie between VDD
    # and OUT, and the load sees their sum
    set units [expr {1 << [dict get $settings fine]}]
    set tau [expr {$units * [dict get $points $low r1] * $load}]
    set step [expr {abs($out($low) - $out($high)) / $lsb}]
    dict set result step_lsb $step
    dict set result tau_us [expr {$tau * 1e6}]
    dict set result hand_settle_us [expr {$tau * 1e6 * max(0.0, log($step / $band))}]
    return $result
}

# Write a trace of OUT
proc ::avert::settling::write_wave {path pairs} {
    variable low
    variable high
    lassign [edges] up down stop
    set lines [list "# trim8 settling trace of OUT, written by benches/settling.tcl" \
        "# code $low until the first edge, $high until the second, then $low to the stop (s)" \
        [format "edges %.10g %.10g %.10g" $up $down $stop] "time out"]
    foreach {time value} $pairs {
        lappend lines [format "%.12g %.15g" $time $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read a trace of OUT, as written by write_wave
proc ::avert::settling::read_wave {path} {
    if {[catch {open $path r} channel]} {
        error "no trace $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set state edges
    set pairs {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        switch -- $state {
            edges {
                if {[lindex $words 0] ne "edges" || [llength $words] != 4} {
                    error "$path:$number: expected 'edges FIRST SECOND STOP', found '[string trim $line]'"
                }
                set times [lrange $words 1 end]
                foreach time $times {
                    if {![::avert::ngspice::number $time]} {
                        error "$path:$number: the edge time '$time' is not a number"
                    }
                }
                foreach time $times expected [edges] {
                    if {abs($time - $expected) > 1e-12} {
                        error "$path:$number: the edges [join $times {, }] s are not the bench's [join [edges] {, }] s"
                    }
                }
                set state columns
            }
            columns {
                if {$words ne {time out}} {
                    error "$path:$number: expected the columns 'time out', found '[string trim $line]'"
                }
                set state samples
            }
            samples {
                if {[llength $words] != 2} {
                    error "$path:$number: [llength $words] values, expected a time and OUT"
                }
                foreach word $words {
                    if {![::avert::ngspice::number $word]} {
                        error "$path:$number: '$word' is not a number"
                    }
                }
                lappend pairs {*}$words
            }
        }
    }
    if {$state ne "samples"} {
        error "$path holds no [expr {$state eq "edges" ? "edges line" : "columns line"}]"
    }
    return $pairs
}

# Write the table of checked plateaus, as the linearity bench does
proc ::avert::settling::write_table {path plateaus} {
    ::avert::linearity::write_table $path $plateaus "trim8 settling plateaus, written by benches/settling.tcl"
}

# Check recorded plateaus and require the bench's codes
proc ::avert::settling::recheck {plateaus lines fine} {
    variable codes
    foreach code $codes {
        if {![dict exists $plateaus $code]} {
            error "no plateau for code $code"
        }
        set problem [::avert::linearity::check $code [dict get $plateaus $code values] $lines $fine]
        if {$problem ne ""} {
            error $problem
        }
    }
}

# Printed lines of the figures, 'name = number'
proc ::avert::settling::report {figures} {
    variable printed
    return [::avert::linearity::report $figures $printed]
}

# Run the bench and print its figures
# -read FOLDER measures an earlier run's plateaus.txt and waveform.txt and
# simulates nothing.
proc ::avert::settling::main {root arguments} {
    variable codes
    variable table
    variable wave
    variable low
    variable high
    set given [::avert::linearity::options settling $arguments \
                   [list -config [file join $root cfg trim8.tcl] -read "" -corner ""]]
    if {$given eq ""} {
        return 2
    }
    set folder [dict get $given -read]
    set corner [dict get $given -corner]

    try {
        if {$corner eq ""} {
            set corner [::avert::linearity::told SIGNOFF_CORNER]
        }
        set setup [::avert::linearity::block $root [dict get $given -config] $corner]
        dict with setup {}
        set extra [dict create]
        if {$folder eq ""} {
            set folder [file normalize [::avert::linearity::told SIGNOFF_DIR]]
            set header [file normalize [::avert::linearity::told SIGNOFF_HEADER]]
            set netlist [file normalize [::avert::linearity::told SIGNOFF_NETLIST]]

            set ports [::avert::linearity::require_nets $netlist $block $nets $schematic]

            # Checked plateaus
            puts stderr "settling: $corner, solving the plateaus of codes [join $codes {, }] in $folder"
            set solved [::avert::linearity::solve $folder $header $netlist $settings $ports $lines $codes]
            set plateaus [dict get $solved plateaus]
            write_table [file join $folder $table] $plateaus
            puts stderr [format "settling: %d plateaus checked, %d codes by the fallback, ngspice took %.2f s of CPU" \
                [dict get $solved checked] [dict get $solved fallbacks] [dict get $solved cpu]]

            # Transient from the plateau of 127
            lassign [edges] up down stop
            puts stderr [format "settling: transient of %g us, %d to %d at %g us and back at %g us" \
                [expr {$stop * 1e6}] $low $high [expr {$up * 1e6}] [expr {$down * 1e6}]]
            set run [::avert::linearity::simulate [file join $folder transient] \
                [deck $header $netlist $settings $ports [dict create code $low values [dict get $plateaus $low values]]]]
            set raw [dict get $run raw]
            if {$raw eq ""} {
                error "the transient wrote no rawfile"
            }
            set pairs [checked_trace $raw $lines $fine]
            write_wave [file join $folder $wave] $pairs
            file delete -- [file join $folder transient run.raw]
            puts stderr [format "settling: %d points, both end points checked, %d recovered Newton failures,\
                ngspice took %.2f s of CPU" [dict get $raw points] [dict get $run recoveries] [dict get $run cpu]]
            dict set extra cpu_s [expr {[dict get $solved cpu] + [dict get $run cpu] + [::avert::linearity::own_cpu]}]
        } else {
            set plateaus [::avert::linearity::read_table [file join $folder $table]]
            recheck $plateaus $lines $fine
            set pairs [read_wave [file join $folder $wave]]
        }
        set fallbacks 0
        foreach code $codes {
            if {[dict exists $plateaus $code] && [dict get $plateaus $code method] eq "transient"} {
                incr fallbacks
            }
        }
        dict set extra fallback_codes $fallbacks
        set figures [dict merge [figures $pairs [::avert::linearity::plateau_points $plateaus] $settings] $extra]
    } on error {message} {
        puts stderr "settling: $message"
        return 1
    }
    puts [report $figures]
    return 0
}
