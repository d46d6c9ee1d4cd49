# Noise bench tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::noise
package require avert::config
package require avert::pdk
package require avert::rawfile
set cases [file join $root tests cases noise]
set netlist [file join $root build netlist trim8.spice]
set config [file join $root cfg trim8.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [file join [temporaryDirectory] noise]
file delete -force $scratch
file mkdir $scratch
set settings [::avert::linearity::settings $config tt]
set ports [dict get [::avert::linearity::subckt $netlist trim8] ports]

# Report one step
proc progress {message} {
    puts "noise: $message"
    flush stdout
}

# Run the bench script and return its exit code and output
proc bench {args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root benches noise.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# Printed figures of an output, as a dict
proc printed {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Write a copy of the hand-written listing with some lines changed
# Each change is {name value}; a value of "" drops the line, and a name that
# the listing lacks is added.
proc variant {name changes} {
    global cases scratch
    set channel [open [file join $cases good.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach {key value} $changes {
        set index [lsearch -glob $lines "$key = *"]
        if {$index < 0} {
            lappend lines "$key = $value"
        } elseif {$value eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index "$key = $value"
        }
    }
    set path [file join $scratch $name.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Classify a changed copy of the hand-written listing
proc judge {name changes} {
    ::avert::noise::classify [::avert::noise::listing [variant $name $changes]]
}

# Groups of a classification in uV, rounded
proc groups {result} {
    lmap group {total units bias resistors decoder input rb} {
        format %.6g [expr {1e6 * [dict get $result $group]}]
    }
}

set total [expr {sqrt(81.0002) * 1e-6}]
set unit_device onoise_total.m.xdut.xarr.xc1.xmsrc1.msky130_fd_pr__nfet_01v8
set other_device onoise_total.m.xdut.xarr.xc2.xmsrc1.msky130_fd_pr__nfet_01v8

test noise-1.1 {the hand-written listing falls into its groups, sub-items left out} -body {
    progress "classification of hand-written listings"
    set result [::avert::noise::classify [::avert::noise::listing [file join $cases good.txt]]]
    lassign [dict get $result largest] name value
    list [groups $result] $name [format %.6g [expr {1e6 * $value}]]
} -result [list {9.00001 8 4.00001 1 0.01 0 3.2} $unit_device 6.4]

test noise-1.2 {a transistor outside the four blocks falls into no group and fails} -body {
    judge stray {onoise_total.m.xdut.xspare.xm1.msky130_fd_pr__nfet_01v8 1.0e-09}
} -returnCodes error -result {onoise_total.m.xdut.xspare.xm1.msky130_fd_pr__nfet_01v8 falls into no group (units, bias, resistors, decoder, capacitor or input)}

test noise-1.3 {a kit resistor in the array and an unknown element fall into no group} -body {
    set messages {}
    foreach {name line} {array onoise_total_r.xdut.xarr.xr1.x0.rend1 source onoise_total_vextra} {
        catch {judge $name [list $line 0.0]} message
        lappend messages $message
    }
    set messages
} -result {{onoise_total_r.xdut.xarr.xr1.x0.rend1 falls into no group (units, bias, resistors, decoder, capacitor or input)} {onoise_total_vextra falls into no group (units, bias, resistors, decoder, capacitor or input)}}

test noise-1.3.1 {the capacitor at OUT of a low-noise design has a group of its own} -body {
    set result [judge capacitor [list onoise_total 9.00001111e-06 \
        onoise_total.m.xdut.xmcout.msky130_fd_pr__nfet_01v8 1.0e-09 \
        onoise_total.m.xdut.xmcout.msky130_fd_pr__nfet_01v8.id 1.0e-09]]
    list [groups $result] [format %.6g [expr {1e6 * [dict get $result capacitor]}]]
} -result {{9.00001 8 4.00001 1 0.01 0 3.2} 0.001}

test noise-1.4 {a listing without onoise_total fails} -body {
    judge no_total {onoise_total ""}
} -returnCodes error -result {the listing has no onoise_total}

test noise-1.5 {a value that is not a number fails, naming the line} -body {
    ::avert::noise::listing [variant not_a_number [list $other_device nan]]
} -returnCodes error -match glob -result "*not_a_number.txt:8: $other_device is 'nan', not a number"

test noise-1.6 {a garbled line, a name given twice and an empty listing fail} -body {
    set messages {}
    set path [variant garbled {}]
    set channel [open $path a]
    puts $channel "onoise_total_rthermal_ladder_2 2.1e-05"
    close $channel
    catch {::avert::noise::listing $path} message
    lappend messages [regexp {garbled.txt:30: can't read 'onoise_total_rthermal_ladder_2 2.1e-05'} $message]
    set path [variant twice {}]
    set channel [open $path a]
    puts $channel "onoise_total_rin = 0.0"
    close $channel
    catch {::avert::noise::listing $path} message
    lappend messages [regexp {twice.txt:30: onoise_total_rin appears twice} $message]
    set path [file join $scratch empty.txt]
    close [open $path w]
    catch {::avert::noise::listing $path} message
    lappend messages [regexp {is empty} $message]
    catch {::avert::noise::listing [file join $scratch missing.txt]} message
    lappend messages [regexp {no noise listing} $message]
} -result {1 1 1 1}

test noise-1.7 {groups that miss onoise_total by just over 0.1 % fail, on either side} -body {
    set result {}
    foreach {name factor} {high_in 1.0009 high_out 1.0011 low_in 0.9991 low_out 0.9989} {
        set value [format %.10e [expr {$total * $factor}]]
        lappend result $name [catch {judge $name [list onoise_total $value]} problem($name)]
    }
    lappend result $problem(high_out)
} -result {high_in 0 high_out 1 low_in 0 low_out 1 {the groups add up to 9.00001e-06 V, against onoise_total 9.00991e-06 V (0.11 % apart, more than 0.1 %)}}

test noise-1.8 {a group that does not add up is reported with both sums} -body {
    judge short [list $other_device 4.7e-06]
} -returnCodes error -match glob -result {the groups add up to 8.94708e-06 V, against onoise_total 9.00001e-06 V*}

test noise-1.9 {the larger of two contributions is named in both orders} -body {
    set first [judge larger_first [list $unit_device 6.4e-06 $other_device 4.8e-06]]
    set second [judge larger_second [list $unit_device 4.8e-06 $other_device 6.4e-06]]
    list [lindex [dict get $first largest] 0] [lindex [dict get $second largest] 0] \
        [expr {[dict get $first units] == [dict get $second units]}]
} -result [list $unit_device $other_device 1]

test noise-1.10 {the input resistor must add nothing} -body {
    judge input {onoise_total_rin 1.0e-12}
} -returnCodes error -result {the input resistor rin adds 1e-12 V at OUT, where it must add none}

test noise-1.11 {a negative contribution fails} -body {
    judge negative {onoise_total_rthermal_ladder_1 -6.0e-07}
} -returnCodes error -result {onoise_total_rthermal_ladder_1 is -6.0e-07 V, below zero}

# Write a binary rawfile of a noise spectrum, 20 points a decade
proc spectrum {name density {high 1e6}} {
    global scratch
    set rows {}
    set count [expr {round(20 * log10($high)) + 1}]
    for {set point 0} {$point < $count} {incr point} {
        set frequency [expr {10 ** ($point / 20.0)}]
        lappend rows $frequency [{*}$density $frequency]
    }
    set path [file join $scratch $name.raw]
    set channel [open $path wb]
    puts -nonewline $channel [join [list "Title: * $name" "Date: none" "Plotname: Noise Spectral Density Curves" \
        "Flags: real" "No. Variables: 2" "No. Points: $count" "Variables:" \
        "\t0\tfrequency\tfrequency grid=3" "\t1\tonoise_spectrum\tvoltage-density" "Binary:" ""] \n]
    puts -nonewline $channel [binary format q* $rows]
    close $channel
    return $path
}

proc white {frequency} {
    return 1e-8
}

proc pole {frequency} {
    return [expr {1e-7 / sqrt(1 + ($frequency / 1e5) ** 2)}]
}

test noise-2.1 {a white spectrum integrates to its density times the root of the band} -body {
    progress "integration of written spectra"
    set own [::avert::noise::integrate [spectrum white white]]
    set exact [expr {1e-8 * sqrt(1e6 - 1)}]
    expr {abs($own / $exact - 1) < 0.002}
} -result 1

test noise-2.2 {a one-pole spectrum integrates to the closed form} -body {
    set own [::avert::noise::integrate [spectrum pole pole]]
    set exact [expr {1e-7 * sqrt(1e5 * (atan(10.0) - atan(1e-5)))}]
    progress [format "one pole: %.6g V against %.6g V" $own $exact]
    expr {abs($own / $exact - 1) < 0.002}
} -result 1

test noise-2.3 {a spectrum that stops at 100 kHz fails} -body {
    ::avert::noise::integrate [spectrum short white 1e5]
} -returnCodes error -match glob -result {*spans 1.0 Hz to 100000.0 Hz, not the band of 1 Hz to 1e6 Hz}

test noise-2.4 {a rawfile without the spectrum, or none at all, fails} -body {
    set path [spectrum renamed white]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string map {onoise_spectrum inoise_spectrum} $data]
    close $channel
    list [catch {::avert::noise::integrate $path} first] $first \
        [catch {::avert::noise::integrate [file join $scratch none.raw]} second] $second
} -match glob -result {1 {*holds no frequency or onoise_spectrum} 1 {no rawfile *}}

test noise-2.5 {the own integration may miss onoise_total by 3 % and no more} -body {
    lmap own {1.0299 1.0301 0.9701 0.9699} {
        expr {[::avert::noise::spectrum_agrees 255 [expr {$own * 2e-4}] 2e-4] eq ""}
    }
} -result {1 0 1 0}

# Plateau of code 255 from the recorded linearity table, and its LSB
set plateaus [::avert::linearity::read_table [file join $root tests cases linearity good plateaus.txt]]
set plateau [dict get $plateaus 255 values]
set lsb [expr {([dict get $plateaus 0 values out] - [dict get $plateau out]) / 255.0}]
set lines [dict get [::avert::linearity::nets [file join $root xschem trim8 trim8.sch] 3 5] lines]

# Check an operating point: the plateau with OUT moved and a few values changed
proc operating_point {shift {changes {}}} {
    global plateau lsb lines
    set values [dict remove $plateau i(vr1) i(vrb)]
    dict set values out [expr {[dict get $plateau out] + $shift * $lsb}]
    foreach {name value} $changes {
        dict set values $name $value
    }
    ::avert::noise::operating_point 255 $values $plateau $lines 3 $lsb
}

test noise-3.1 {the noise deck's OUT may lie 0.01 LSB from the plateau and no further, either way} -body {
    progress "operating point checks on the recorded tt plateau of code 255"
    lmap shift {0.0099 0.0101 -0.0099 -0.0101} {
        expr {[operating_point $shift] eq ""}
    }
} -result {1 0 1 0}

test noise-3.2 {an operating point that fails a plateau check is refused, naming the node} -body {
    list [operating_point 0 {xdut.vb -0.83}] [operating_point 0 {xdut.c16 0.9}]
} -result {{code 255: node xdut.vb at -0.83 V, outside -0.1 V to 1.9 V} {code 255: decoder line C16 at 0.9 V, more than 10 % of VDD from the VDD rail}}

test noise-3.3 {an operating point without a probed net is refused} -body {
    ::avert::noise::operating_point 255 [dict remove $plateau xdut.vcas] $plateau $lines 3 $lsb
} -result {code 255 has no value for xdut.vcas}

# Thermal resistors of a changed copy of the netlist
proc changed {name pattern replacement} {
    global netlist scratch settings ports
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set changed [regsub -all -line $pattern $text $replacement text]
    if {!$changed} {
        error "the pattern $pattern changes nothing in $netlist"
    }
    set path [file join $scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set elements [::avert::noise::thermal [::avert::noise::resistors $path trim8 xdut \
        [::avert::noise::port_map $ports]] $settings 1.0 2.0]
    ::avert::noise::complete $elements $settings
    return $elements
}

test noise-4.1 {the walk finds the 8 ladder units and 7 R_B segments with their flattened ends} -body {
    progress "thermal resistors of build/netlist/trim8.spice"
    set elements [::avert::noise::thermal [::avert::noise::resistors $netlist trim8 xdut \
        [::avert::noise::port_map $ports]] $settings 117000.0 831000.0]
    ::avert::noise::complete $elements $settings
    set found [dict create]
    foreach element $elements {
        dict set found [dict get $element instance] [list [dict get $element name] \
            [dict get $element a] [dict get $element b] [dict get $element value]]
    }
    list [dict size $found] [dict get $found xdut.xlad.xr1.xr1] [dict get $found xdut.xlad.xr2_7.xr1] \
        [dict get $found xdut.xbias.xrb1] [dict get $found xdut.xbias.xrb7] \
        [dict exists $found xdut.xlad.xdl.xr1]
} -result {15 {thermal_ladder_4 vdd xdut.fine 117000.0} {thermal_ladder_8 xdut.xlad.n6 out 117000.0} {thermal_bias_1 vdd xdut.xbias.t1 831000.0} {thermal_bias_7 xdut.vcas xdut.vb 831000.0} 0}

test noise-4.2 {each added resistor comes with a VCCS of exactly -1/R across it} -body {
    ::avert::noise::thermal_lines [list [dict create name thermal_bias_7 group bias a xdut.vcas b xdut.vb \
        value 831116.211896 instance xdut.xbias.xrb7]]
} -match glob -result {* {* xdut.xbias.xrb7} {Rthermal_bias_7 xdut.vcas xdut.vb 831116.211896} {Gthermal_bias_7 xdut.vcas xdut.vb xdut.vcas xdut.vb -1.20320117173e-06}}

test noise-4.3 {an R_B segment of another length fails, naming it} -body {
    changed length {^(XRb3 .* L=)112.81} {\1100}
} -returnCodes error -result {the resistor xdut.xbias.xrb3 is 0.35/100 um, which is neither the ladder unit (0.69/37.33 um) nor an R_B segment (0.35/112.81 um)}

test noise-4.4 {ladder units of another width fail, the first one named} -body {
    changed width {^(XR1 A B VSS sky130_fd_pr__res_xhigh_po_)0p69} {\11p41}
} -returnCodes error -match glob -result {the resistor xdut.xlad.xr2_1.xr1 is 1.41/37.33 um, which is neither*}

test noise-4.5 {a resistor of two in parallel fails} -body {
    changed parallel {^(XRb5 .*) m=1$} {\1 m=2}
} -returnCodes error -result {the resistor xdut.xbias.xrb5 has m=2; the bench takes single resistors only}

test noise-4.6 {a ladder with a unit missing fails} -body {
    changed missing {^XR2_4 n3 n4 VSS trim8_res$} {XR2_4 n3 n3 VSS trim8_res}
} -returnCodes error -result {the netlist holds 7 ladder units, where the configuration has 8}

test noise-4.7 {a res_xhigh_po outside the ladder and the bias fails} -body {
    changed stray {^(XC12 VB VCAS C12 CB12 OUT VDD VSS trim8_unit)$} \
        "\\1\nXRx VB VCAS VSS sky130_fd_pr__res_xhigh_po_0p69 L=37.33"
} -returnCodes error -result {the resistor xdut.xarr.xrx lies outside the ladder (xlad) and the bias (xbias)}

# Write a model header for a corner, as signoff does
proc header {folder corner} {
    set process [dict get {tt tt ss ss ff ff ss_hot ss} $corner]
    set temp [dict get {tt 27 ss 27 ff 27 ss_hot 85} $corner]
    set passive [dict get {tt typical ss high ff low ss_hot high} $corner]
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts $channel [::avert::pdk::header [list process $process temp $temp res $passive cap $passive mismatch 0]]
    puts $channel ".option seed=1\n.param vdd=1.8"

    # Add the kit's cells, which signoff puts in the netlist it hands over
    puts $channel ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    close $channel
    return $path
}

# Run the bench on a netlist as signoff does
proc live {name corner {path ""}} {
    global netlist scratch
    if {$path eq ""} {
        set path $netlist
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [header $folder $corner]
    set ::env(SIGNOFF_NETLIST) $path
    set ::env(SIGNOFF_SEED) ""
    return [bench]
}

test noise-5.1 {a netlist with a decoder line renamed fails, naming the net} -body {
    progress "runs that must fail before any simulation"
    set path [file join $scratch renamed.spice]
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all {\mC5\M} $text C5X]
    close $channel
    lassign [live renamed tt $path] code output
    list $code [regexp {noise: the netlist \S+ has no net C5 in trim8, which the bench probes} $output] \
        [dict size [printed $output]]
} -result {1 1 0}

test noise-5.2 {a run outside signoff without its variables fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    lassign [bench] code output
    array set ::env $saved
    list $code $output
} -result {1 {noise: SIGNOFF_CORNER is not set; signoff sets it for each run}}

test noise-5.3 {an unknown option fails} -body {
    bench -corner tt
} -result {1 {noise: unknown option '-corner' (known: -config)}}

# Run .noise on the lone chain, with or without the bench's thermal resistors
proc chain {name r1 thermal} {
    global cases scratch settings
    set folder [file join $scratch $name]
    set path [file join $cases chain.spice]
    set elements [::avert::noise::thermal [::avert::noise::resistors $path chain xdut {top vdd bottom out vss 0}] \
        $settings $r1 $r1]
    set deck [list "* lone chain of eight ladder units into 1 pF" ".include [file join $scratch header.spice]" \
        ".include $path" ".option reltol=1e-6 vntol=1e-8 abstol=1e-14" \
        "Vsupply vdd 0 {vdd}" "XDUT vdd out 0 chain" "Cload out 0 1e-12" "Vin in 0 dc 0 ac 1" "Rin in 0 1"]
    if {$thermal} {
        lappend deck {*}[::avert::noise::thermal_lines $elements]
    }
    lappend deck .control "noise v(out) vin dec 20 1 1meg 1" "setplot noise2" "print all > noise2.txt" .endc .end
    set run [::avert::linearity::simulate $folder "[join $deck \n]\n"]
    set result [::avert::noise::classify [::avert::noise::listing [file join $folder noise2.txt]]]
    return [list [llength $elements] [dict get $result total] [dict get $run cpu]]
}

# Resistance of a lone ladder unit at 0.1 V, as the bench takes it
proc lone_r1 {} {
    global scratch settings
    set deck [list "* lone resistors" ".include [file join $scratch header.spice]" \
        ".option reltol=1e-6 vntol=1e-8 abstol=1e-14" {*}[::avert::linearity::lone_resistors $settings] \
        .control op "set filetype=binary" "write run.raw" .endc .end]
    set run [::avert::linearity::simulate [file join $scratch lone] "[join $deck \n]\n"]
    set raw [dict get $run raw]
    return [expr {0.1 / [::avert::rawfile::value $raw 0 [::avert::rawfile::index $raw i(vr1)]]}]
}

header $scratch tt
set r1 [lone_r1]
set kt [expr {1.380649e-23 * 300.15}]

test noise-6.1 {the lone chain with the bench's thermal resistors gives kT/C through its pole} -body {
    progress [format "lone chain of 8 x %.1f Ohm into 1 pF" $r1]
    lassign [chain chain_thermal $r1 1] count with cpu
    lassign [chain chain_kit $r1 0] count without
    set ::chain_noise $with
    set resistance [expr {8 * $r1}]
    set pole [expr {1 / (2 * acos(-1) * $resistance * 1e-12)}]
    set exact [expr {sqrt(2 * $kt / (acos(-1) * 1e-12) * (atan(1e6 / $pole) - atan(1.0 / $pole)))}]
    progress [format "%.2f uV with the added resistors, %.2f uV from the kit's heads alone,\
        %.2f uV by kT/C through the pole at %.1f kHz, %.2f s of CPU" \
        [expr {1e6 * $with}] [expr {1e6 * $without}] [expr {1e6 * $exact}] [expr {$pole / 1e3}] $cpu]
    list $count [expr {abs($with / $exact - 1) < 0.03}] [expr {$without < 0.1 * $with}]
} -result {8 1 1}

progress "bench at tt on build/netlist/trim8.spice"
lassign [live nominal tt] code output
set figures [printed $output]
foreach line [split $output \n] {
    if {[string match noise:* $line]} {
        progress [string range $line 7 end]
    }
}

test noise-6.2 {the bench at tt prints every figure} -body {
    list $code [dict keys $figures]
} -result {0 {noise_uv noise_unit_uv noise_res_uv noise_bias_uv noise_rb_uv noise_decoder_uv noise_zero_uv cpu_s fallback_codes}}

# Keys of the printed groups and of their hand values in the configuration
set hand_keys {units noise_unit_uv bias noise_bias_uv resistors noise_res_uv total noise_uv}

# Tell for each group whether the printed figure lies within 20 % of its hand value
proc against_hand {figures hand} {
    global hand_keys
    set result [dict create]
    foreach {group key} $hand_keys {
        set ratio [expr {[dict get $figures $key] / [dict get $hand $key]}]
        dict set result $group [expr {abs($ratio - 1) < 0.2}]
    }
    return $result
}

set hand [::avert::config::read $config]

test noise-6.3 {units, bias, resistors and total agree with the hand model of avert size within 20 %} -body {
    foreach {group key} $hand_keys {
        progress [format "%s %.2f uV against %.1f uV by hand, ratio %.3f" $group \
            [dict get $figures $key] [dict get $hand $key] \
            [expr {[dict get $figures $key] / [dict get $hand $key]}]]
    }
    against_hand $figures $hand
} -result {units 1 bias 1 resistors 1 total 1}

test noise-6.3.1 {the bias and resistor figures swapped fail, units and total still pass} -body {
    set swapped [dict merge $figures [dict create \
        noise_res_uv [dict get $figures noise_bias_uv] noise_bias_uv [dict get $figures noise_res_uv]]]
    against_hand $swapped $hand
} -result {units 1 bias 0 resistors 0 total 1}

test noise-6.4 {at code 0 only the ladder is left, as in the lone chain} -body {
    set chain $::chain_noise
    set zero [expr {1e-6 * [dict get $figures noise_zero_uv]}]
    progress [format "code 0 %.2f uV against the lone chain's %.2f uV" [expr {1e6 * $zero}] [expr {1e6 * $chain}]]
    expr {abs($zero / $chain - 1) < 0.03}
} -result 1

test noise-6.5 {the groups add up to the total in power} -body {
    set sum 0.0
    foreach name {noise_unit_uv noise_res_uv noise_bias_uv noise_decoder_uv} {
        set sum [expr {$sum + [dict get $figures $name] ** 2}]
    }
    list [expr {abs(sqrt($sum) / [dict get $figures noise_uv] - 1) < 1e-3}] \
        [expr {[dict get $figures noise_rb_uv] < [dict get $figures noise_bias_uv]}]
} -result {1 1}

cleanupTests
