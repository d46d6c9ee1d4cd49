# trim8 noise bench
package provide avert::noise 0.1
package require avert::linearity
package require avert::ngspice
package require avert::rawfile

namespace eval ::avert::noise {
    # Codes of the .noise runs, full scale first
    variable codes {255 0}

    # Band (Hz), points a decade and output load (F)
    variable band {1 1e6}
    variable decade 20
    variable load 1e-12

    # Largest distance of the noise deck's OUT from its plateau (LSB)
    variable agreement 0.01

    # Largest share by which the groups and the bench's own integration of
    # the spectrum may miss onoise_total
    variable closure 1e-3
    variable integration 0.03

    # Sub-items that ngspice lists under a resistor's own total
    variable parts {_thermal _1overf}

    # Figures in the order printed
    variable printed {noise_uv noise_unit_uv noise_res_uv noise_bias_uv noise_rb_uv noise_decoder_uv
        noise_zero_uv cpu_s fallback_codes}
}

# Subcircuits of a netlist with their ports and instances
# Returns a dict from the lowercased name to ports and instances, each
# instance a list of name, nodes, subcircuit and parameters.
proc ::avert::noise::subckts {path} {
    if {[catch {open $path r} channel]} {
        error "no netlist $path"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set cells [dict create]
    set cell ""
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                error "$path: subcircuit [lindex $words 1] starts inside $cell"
            }
            set cell [lindex $words 1]
            set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            dict set cells $cell [dict create ports $ports instances {}]
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string index $first 0] eq "x"} {
            set params [dict create]
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set params $key $value
                } else {
                    lappend nodes $word
                }
            }
            if {[llength $nodes] < 2} {
                error "$path: the instance $first in $cell has no nodes"
            }
            set instances [dict get $cells $cell instances]
            lappend instances [list $first [lrange $nodes 0 end-1] [lindex $nodes end] $params]
            dict set cells $cell instances $instances
        }
    }
    if {$cell ne ""} {
        error "$path: subcircuit $cell has no .ends"
    }
    return $cells
}

# Every res_xhigh_po instance below a cell, with flattened end nodes
# The map takes each port of the cell to its node in the deck. Returns a
# list of dicts with instance, model, a, b and params.
proc ::avert::noise::resistors {netlist cell prefix map} {
    set cells [subckts $netlist]
    set cell [string tolower $cell]
    if {![dict exists $cells $cell]} {
        error "$netlist has no subcircuit $cell"
    }
    set ports [dict get $cells $cell ports]
    if {[lsort [dict keys $map]] ne [lsort $ports]} {
        error "the ports of $cell in $netlist are [join $ports {, }], not [join [dict keys $map] {, }]"
    }
    return [walk $cells $cell $prefix $map]
}

# Nodes of the block's ports in the deck, where it sits as XDUT
proc ::avert::noise::port_map {ports} {
    set map [dict create]
    foreach port $ports node [::avert::linearity::instance $ports] {
        dict set map $port $node
    }
    return $map
}

# Descend one subcircuit, mapping its nets to flattened names
proc ::avert::noise::walk {cells cell prefix map} {
    set found {}
    foreach instance [dict get $cells $cell instances] {
        lassign $instance name nodes model params
        set nets {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend nets 0
            } else {
                lappend nets $prefix.$node
            }
        }
        if {[dict exists $cells $model]} {
            set inner [dict get $cells $model ports]
            if {[llength $inner] != [llength $nets]} {
                error "$prefix.$name has [llength $nets] nodes for the [llength $inner] ports of $model"
            }
            set below [dict create]
            foreach port $inner net $nets {
                dict set below $port $net
            }
            lappend found {*}[walk $cells $model $prefix.$name $below]
        } elseif {[string match sky130_fd_pr__res_xhigh_po* $model]} {
            if {[llength $nets] != 3} {
                error "$prefix.$name has [llength $nets] nodes, where $model has three"
            }
            lappend found [dict create instance $prefix.$name model $model \
                a [lindex $nets 0] b [lindex $nets 1] params $params]
        }
    }
    return $found
}

# Added thermal resistors for the kit resistors of the ladder and the bias
# Returns a list of dicts with name, group, a, b, value and instance.
proc ::avert::noise::thermal {resistors settings r1 rb} {
    set geometries [list r1 [dict get $settings res_w] [dict get $settings res_l] $r1 \
        rb [dict get $settings rb_w] [dict get $settings rb_l] $rb]
    set elements {}
    set counts [dict create ladder 0 bias 0]
    foreach resistor $resistors {
        set instance [dict get $resistor instance]
        set a [dict get $resistor a]
        set b [dict get $resistor b]

        # Skip dummies, whose ends share a net
        if {$a eq $b} {
            continue
        }
        if {[string match xdut.xlad.* $instance]} {
            set group ladder
        } elseif {[string match xdut.xbias.* $instance]} {
            set group bias
        } else {
            error "the resistor $instance lies outside the ladder (xlad) and the bias (xbias)"
        }

        # Match the geometry of a lone resistor
        set model [dict get $resistor model]
        set params [dict get $resistor params]
        if {![regexp {^sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)$} $model -> whole fraction]} {
            error "the resistor $instance is a $model, which names no width"
        }
        set width $whole.$fraction
        foreach key {mult m} {
            if {[dict exists $params $key] && !([::avert::ngspice::number [dict get $params $key]]
                                                 && [dict get $params $key] == 1)} {
                error "the resistor $instance has $key=[dict get $params $key]; the bench takes single resistors only"
            }
        }
        if {![dict exists $params l] || ![::avert::ngspice::number [dict get $params l]]} {
            error "the resistor $instance has no length that the bench can read"
        }
        set length [dict get $params l]
        set value ""
        foreach {lone w l r} $geometries {
            if {abs($width - $w) < 1e-6 && abs($length - $l) < 1e-6} {
                set value $r
                break
            }
        }
        if {$value eq ""} {
            error [format "the resistor %s is %s/%s um, which is neither the ladder unit (%s/%s um) nor\
                an R_B segment (%s/%s um)" $instance $width $length {*}[lrange $geometries 1 2] \
                {*}[lrange $geometries 5 6]]
        }
        dict incr counts $group
        lappend elements [dict create name thermal_${group}_[dict get $counts $group] group $group \
            a $a b $b value $value instance $instance]
    }
    return $elements
}

# Require a thermal resistor for every ladder unit and every R_B segment
proc ::avert::noise::complete {elements settings} {
    set expected [dict create ladder [expr {1 << [dict get $settings fine]}] \
        bias [expr {[dict get $settings rb_top] + [dict get $settings rb_cas]}]]
    foreach {group name} {ladder "ladder units" bias "R_B segments"} {
        set count 0
        foreach element $elements {
            if {[dict get $element group] eq $group} {
                incr count
            }
        }
        if {$count != [dict get $expected $group]} {
            error "the netlist holds $count $name, where the configuration has [dict get $expected $group]"
        }
    }
}

# Deck lines of the added thermal resistors
proc ::avert::noise::thermal_lines {elements} {
    set lines {
        "* Thermal noise of the kit's res_xhigh_po, which ngspice 45 leaves out"
        "* because the body resistance is an expression (only the contact heads"
        "* make noise). Across each resistor of the ladder and the bias an ideal"
        "* resistor of the same value sits in parallel with a noiseless VCCS of"
        "* -1/R, so the DC and AC solution stay as they are and each adds 4kT/R."
        "* R is the lone resistor of the same geometry at the operating point."
    }
    foreach element $elements {
        set name [dict get $element name]
        set nodes "[dict get $element a] [dict get $element b]"
        set value [dict get $element value]
        lappend lines "* [dict get $element instance]" \
            [format "R%s %s %.12g" $name $nodes $value] \
            [format "G%s %s %s %.12g" $name $nodes $nodes [expr {-1.0 / $value}]]
    }
    return $lines
}

# Write the .noise deck of one code
proc ::avert::noise::deck {header netlist settings ports code start elements} {
    variable band
    variable decade
    variable load
    set deck [list "* trim8 noise at code $code" ".include $header" ".include $netlist" "" \
        "* Leave KLU out, because with it the noise analysis of ngspice 45 exits 1" \
        "* after the operating point and prints no message." \
        ".option reltol=1e-6 vntol=1e-8 abstol=1e-14" "" \
        "* Supply, inputs and the block" \
        "Vsupply supply 0 {vdd}" "Vdd supply vdd 0"]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend deck "Vd$bit d$bit 0 [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    lappend deck "XDUT [::avert::linearity::instance $ports] [dict get $settings block]" \
        "Cload out 0 $load" "" \
        "* Input for the transfer that .noise asks for, seen by nothing else" \
        "Vin in 0 dc 0 ac 1" "Rin in 0 1" "" {*}[thermal_lines $elements] "" \
        {*}[::avert::linearity::state_lines .nodeset $start] ""

    # Every device's integrated noise goes to noise2 with one point a summary
    lassign $band low high
    lappend deck .control op "set filetype=binary" "write op.raw" \
        "noise v(out) vin dec $decade $low $high 1" \
        "setplot noise2" "print all > noise2.txt" \
        "setplot noise1" "write noise1.raw onoise_spectrum" .endc .end
    return "[join $deck \n]\n"
}

# Read a printed noise2 listing, 'name = value' a line
proc ::avert::noise::listing {path} {
    if {[catch {open $path r} channel]} {
        error "no noise listing $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            error "$path:$number: can't read '[string trim $line]'"
        }
        set name [string tolower $name]
        if {![::avert::ngspice::number $value]} {
            error "$path:$number: $name is '$value', not a number"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: $name appears twice"
        }
        dict set values $name $value
    }
    if {![dict size $values]} {
        error "the noise listing $path is empty"
    }
    return $values
}

# Group of one contribution, by its name without the onoise_total prefix
proc ::avert::noise::group {name} {
    if {[regexp {^\.m\.(xdut\.[^.]+)\.} $name -> place]} {
        set groups {xdut.xarr units xdut.xbias bias xdut.xdec decoder xdut.xmcout capacitor}
    } elseif {[regexp {^_r\.(xdut\.[^.]+)\.} $name -> place]} {
        set groups {xdut.xlad resistors xdut.xbias bias}
    } elseif {[regexp {^_rthermal_(ladder|bias)_\d+$} $name -> place]} {
        set groups {ladder resistors bias bias}
    } elseif {$name eq "_rin"} {
        return input
    } else {
        return ""
    }
    if {[dict exists $groups $place]} {
        return [dict get $groups $place]
    }
    return ""
}

# Sort the integrated contributions of a listing into groups
# Values are in V rms, so groups add in power. Returns a dict with total,
# units, bias, resistors, decoder, input and rb (V rms), and largest, the
# name and value of the largest single contribution.
proc ::avert::noise::classify {values} {
    variable closure
    variable parts
    if {![dict exists $values onoise_total]} {
        error "the listing has no onoise_total"
    }
    set total [dict get $values onoise_total]
    if {$total <= 0} {
        error "onoise_total is $total V, not above zero"
    }
    set power [dict create units 0.0 bias 0.0 resistors 0.0 decoder 0.0 capacitor 0.0 input 0.0 rb 0.0]
    set largest {"" -1.0}
    dict for {name value} $values {
        if {[string match inoise_* $name] || $name eq "onoise_total"} {
            continue
        }
        if {![string match onoise_total* $name]} {
            error "the listing holds $name, which is not an integrated output noise"
        }
        set short [string range $name [string length onoise_total] end]

        # Skip the sub-items listed under a device's own total
        set parent ""
        if {[regexp {^(.+)\.[^.]+$} $name -> head] && [dict exists $values $head] && $head ne "onoise_total"} {
            set parent $head
        }
        foreach part $parts {
            if {[string match *$part $name]} {
                set head [string range $name 0 end-[string length $part]]
                if {[dict exists $values $head] && $head ne "onoise_total"} {
                    set parent $head
                }
            }
        }
        if {$parent ne ""} {
            continue
        }

        if {$value < 0} {
            error "$name is $value V, below zero"
        }
        set group [group $short]
        if {$group eq ""} {
            error "$name falls into no group (units, bias, resistors, decoder, capacitor or input)"
        }
        dict set power $group [expr {[dict get $power $group] + $value * $value}]
        if {[string match _rthermal_bias_* $short]} {
            dict set power rb [expr {[dict get $power rb] + $value * $value}]
        }
        if {$value > [lindex $largest 1]} {
            set largest [list $name $value]
        }
    }

    # Require the input to be silent and the groups to make up the total
    if {[dict get $power input] > 0} {
        error [format "the input resistor rin adds %.6g V at OUT, where it must add none" \
            [expr {sqrt([dict get $power input])}]]
    }
    set sum 0.0
    foreach group {units bias resistors decoder capacitor input} {
        set sum [expr {$sum + [dict get $power $group]}]
    }
    set sum [expr {sqrt($sum)}]
    if {abs($sum / $total - 1) > $closure} {
        error [format "the groups add up to %.6g V, against onoise_total %.6g V (%.3g %% apart, more than %g %%)" \
            $sum $total [expr {100 * abs($sum / $total - 1)}] [expr {100 * $closure}]]
    }
    set result [dict create total $total largest $largest]
    dict for {group value} $power {
        dict set result $group [expr {sqrt($value)}]
    }
    return $result
}

# Integrate the output noise spectrum of a rawfile over the band
# Trapezoids in log frequency, with S^2 f as the integrand, so the result
# does not lean on ngspice's own power-law integration.
proc ::avert::noise::integrate {path} {
    variable band
    set raw [::avert::rawfile::read $path]
    set frequency [::avert::rawfile::index $raw frequency]
    set spectrum [::avert::rawfile::index $raw onoise_spectrum]
    if {$frequency < 0 || $spectrum < 0} {
        error "$path holds no frequency or onoise_spectrum"
    }
    set count [dict get $raw points]
    if {$count < 2} {
        error "$path holds $count points of the spectrum"
    }
    set sum 0.0
    for {set point 0} {$point < $count} {incr point} {
        set f [::avert::rawfile::value $raw $point $frequency]
        set s [::avert::rawfile::value $raw $point $spectrum]
        if {![::avert::ngspice::number $f] || ![::avert::ngspice::number $s] || $f <= 0} {
            error "$path: point $point has frequency '$f' and density '$s'"
        }
        set y [expr {$s * $s * $f}]
        set x [expr {log($f)}]
        if {$point > 0} {
            if {$x <= $previous_x} {
                error "$path: the frequency does not rise at point $point"
            }
            set sum [expr {$sum + 0.5 * ($y + $previous_y) * ($x - $previous_x)}]
        } else {
            set first $f
        }
        set previous_x $x
        set previous_y $y
    }
    lassign $band low high
    if {abs($first / $low - 1) > 1e-6 || abs($f / $high - 1) > 1e-6} {
        error "$path spans $first Hz to $f Hz, not the band of $low Hz to $high Hz"
    }
    return [expr {sqrt($sum)}]
}

# Check the noise deck's operating point against the plateau
# Returns "" for an operating point that may be used, or what is wrong.
proc ::avert::noise::operating_point {code values plateau lines fine lsb} {
    variable agreement

    # Take the lone resistors' currents from the plateau, because the noise
    # deck has none
    foreach name {i(vr1) i(vrb)} {
        if {[dict exists $plateau $name]} {
            dict set values $name [dict get $plateau $name]
        }
    }
    set problem [::avert::linearity::check $code $values $lines $fine]
    if {$problem ne ""} {
        return $problem
    }
    set distance [expr {abs([dict get $values out] - [dict get $plateau out]) / $lsb}]
    if {$distance > $agreement} {
        return [format "code %d: OUT is %.9g V, %.4g LSB from the plateau's %.9g V (more than %g LSB)" \
            $code [dict get $values out] $distance [dict get $plateau out] $agreement]
    }
    return ""
}

# Check the bench's own integration of the spectrum against onoise_total
proc ::avert::noise::spectrum_agrees {code own total} {
    variable integration
    if {abs($own / $total - 1) > $integration} {
        return [format "code %d: the spectrum integrates to %.6g V, against onoise_total %.6g V (%.3g %%\
            apart, more than %g %%)" $code $own $total [expr {100 * abs($own / $total - 1)}] \
            [expr {100 * $integration}]]
    }
    return ""
}

# Run the .noise deck of one code and check it
# Returns a dict of cpu, own (the bench's integration) and the classified
# contributions.
proc ::avert::noise::measure {folder header netlist settings ports lines code plateau elements lsb} {
    set run [::avert::linearity::simulate $folder \
        [deck $header $netlist $settings $ports $code [dict create code $code values $plateau] $elements]]

    # Check the operating point
    set raw [::avert::rawfile::read [file join $folder op.raw]]
    dict set raw kept [::avert::linearity::kept $raw]
    set values [::avert::linearity::point_values $raw 0]
    set problem [operating_point $code $values $plateau $lines [dict get $settings fine] $lsb]
    if {$problem ne ""} {
        error "the operating point of the noise deck fails a check: $problem"
    }

    # Classify the contributions and integrate the spectrum again
    set result [classify [listing [file join $folder noise2.txt]]]
    set own [integrate [file join $folder noise1.raw]]
    set problem [spectrum_agrees $code $own [dict get $result total]]
    if {$problem ne ""} {
        error $problem
    }
    dict set result own $own
    dict set result cpu [dict get $run cpu]
    return $result
}

# Printed lines of the figures, 'name = number'
proc ::avert::noise::report {figures} {
    variable printed
    set lines {}
    foreach name $printed {
        lappend lines "$name = [format %.6g [dict get $figures $name]]"
    }
    return [join $lines \n]
}

# Run the bench at one corner and print its figures
proc ::avert::noise::main {root arguments} {
    variable codes
    set given [::avert::linearity::options noise $arguments [list -config [file join $root cfg trim8.tcl]]]
    if {$given eq ""} {
        return 2
    }

    try {
        set corner [::avert::linearity::told SIGNOFF_CORNER]
        set folder [file normalize [::avert::linearity::told SIGNOFF_DIR]]
        set header [file normalize [::avert::linearity::told SIGNOFF_HEADER]]
        set netlist [file normalize [::avert::linearity::told SIGNOFF_NETLIST]]
        set setup [::avert::linearity::block $root [dict get $given -config] $corner]
        dict with setup {}

        set ports [::avert::linearity::require_nets $netlist $block $nets $schematic]
        set resistors [resistors $netlist $block xdut [port_map $ports]]

        # Check the resistors before any run
        complete [thermal $resistors $settings 1.0 1.0] $settings

        # Solve the plateaus of both codes
        puts stderr "noise: $corner, solving codes [join [lsort -integer $codes] { and }] in $folder"
        set solved [::avert::linearity::solve $folder $header $netlist $settings $ports $lines \
            [lsort -integer $codes]]
        set cpu [dict get $solved cpu]
        set plateaus [dict get $solved plateaus]
        set points [::avert::linearity::plateau_points $plateaus]
        set lsb [expr {([dict get $points 0 out] - [dict get $points 255 out]) / 255.0}]
        if {$lsb <= 0} {
            error "OUT does not fall from code 0 to code 255, so there is no LSB"
        }

        # Run .noise at each code
        set figures [dict create]
        foreach code $codes {
            set point [dict get $points $code]
            set elements [thermal $resistors $settings [dict get $point r1] [dict get $point rb]]
            set values [dict get $plateaus $code values]
            set result [measure [file join $folder noise$code] $header $netlist $settings $ports $lines \
                $code $values $elements $lsb]
            set cpu [expr {$cpu + [dict get $result cpu]}]
            lassign [dict get $result largest] largest value
            puts stderr [format "noise: code %d, %.2f uV rms (%.2f uV by the bench's own integration),\
                largest contribution %s at %.2f uV, %d thermal resistors added, %.2f s of ngspice CPU" \
                $code [expr {1e6 * [dict get $result total]}] [expr {1e6 * [dict get $result own]}] \
                $largest [expr {1e6 * $value}] [llength $elements] [dict get $result cpu]]
            dict set figures $code $result
        }
    } on error {message} {
        puts stderr "noise: $message"
        return 1
    }

    set full [dict get $figures 255]
    set result [dict create noise_uv [expr {1e6 * [dict get $full total]}]]
    foreach {name group} {noise_unit_uv units noise_res_uv resistors noise_bias_uv bias noise_rb_uv rb
        noise_decoder_uv decoder} {
        dict set result $name [expr {1e6 * [dict get $full $group]}]
    }
    dict set result noise_zero_uv [expr {1e6 * [dict get $figures 0 total]}]
    dict set result cpu_s [expr {$cpu + [::avert::linearity::own_cpu]}]
    dict set result fallback_codes [dict get $solved fallbacks]
    puts [report $result]
    return 0
}
