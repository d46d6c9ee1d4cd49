# Fine-coarse DAC sizing
package provide avert::size 0.1
package require avert::options
package require avert::corners
package require avert::ngspice
package require avert::pelgrom
package require avert::tables
package require avert::yield
package require avert::files
package require avert::characterise
package require avert::config
package require avert::bias
package require avert::lownoise

namespace eval ::avert::size {
    # Cascode, switches and cascode bias from the unit cell study (doc/unit_rout.rst)
    variable unit_cell {cas_w 1.0 cas_l 4.0 sw_w 0.42 sw_l 0.5 v_cas 0.8}

    # Unit cell pairs are held with OUT here, the middle of the output swing
    variable out_bias 1.5

    variable devices_a_deck 1000
    variable resistor_device res_xhigh_po
    variable grid 0.005
    variable res_grid 0.01
    variable width_step 0.01
    variable length_step 0.5

    # Noise model: load with wiring, band, and the VB line
    variable wiring 0.1e-12
    variable band {1 1e6}
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable probe_frequency 1e4

    # Noise study: scan steps of the tables, and the layout plan's shares of
    # the unit array and of the whole block (um^2)
    variable study_width_step 0.05
    variable study_length_step 0.5
    variable array_share 9000
    variable block_share 18000

    # Options: name, default, kind, meaning
    variable summary "Sizes the unit current source, the unit resistor and the bias of a\nfine-coarse current-steering DAC from the characterised tables, confirms\nthem by Monte Carlo and writes the configuration to OUT."
    variable table {
        bits    {} required {resolution in bits, which must equal -fine plus -coarse (at most 14)}
        fine    {} required {binary fine bits, 1 or more}
        coarse  {} required {thermometer coarse bits, 1 or more}
        iunit   {} required {unit current in A, an SI prefix may follow (20n)}
        dnl     {} required {DNL limit in LSB}
        sigma   {} required {k of the carry rule sigma_carry <= DNL/k, and the block yield target in sigma}
        out     {} {required untyped} {configuration file to write, named after the block (cfg/trim8.tcl)}
        inl     1 {} {INL limit in LSB, end-point line}
        span    0.6 {} {full-scale span in V, which sets R1}
        samples 40 {} {Monte Carlo samples that sign-off runs at each corner}
        yield   0.9 {} {probability that every sample at every corner passes}
        corners {tt ss ff ss_hot} {} {corners by name, as the limits file defines them}
        limits  signoff/trim8.limits.toml {} {locked limits file that defines the corners}
        data    data/sky130 {} {folder of the characterised tables}
        seed    5 {} {seed of the behavioural Monte Carlo and base seed of the confirmation decks}
        draws   50000 {} {DACs drawn by the behavioural Monte Carlo, 1000 or more}
        pairs   1000 {} {unit cell and resistor pairs of the confirmation at each corner, 10 or more}
        load    1p {} {output load in F of the noise estimate}
        cvb     10p {} {VB line capacitance in F of the bias and the noise estimate, 0 for none}
        noise   {} {} {noise limit in V rms from 1 Hz to 1 MHz at full scale and every corner, such as 100u; size then writes the least-area change that meets it (default none, no study)}
        jobs    {} untyped {ngspice runs side by side, one thread each (default the number of cores)}
        work    build/size untyped {folder of the run folders}
    }
}

# Run the command line; returns the written path
proc ::avert::size::main {arguments} {
    set job [options $arguments]
    return [run $job]
}

# Read a number with an optional SI prefix, 20n -> 2e-08
proc ::avert::size::si {name text} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 M 1e6 G 1e9}
    if {[regexp {^([-+0-9.eE]+)(f|p|n|u|m|k|meg|M|G)?$} $text -> number prefix]
            && [::avert::ngspice::number $number]} {
        set value [expr {double($number)}]
        if {$prefix ne ""} {
            set value [expr {$value * [dict get $prefixes $prefix]}]
        }
        return $value
    }
    error "-$name '$text' is not a number (an SI prefix such as n or u may follow it)"
}

# Read and check the options into a job dict
proc ::avert::size::options {arguments} {
    variable table
    lassign [::avert::options::parse $arguments $table] given typed
    array set option $given

    # Bits
    foreach name {bits fine coarse} {
        if {![string is integer -strict $option($name)] || $option($name) < 0} {
            error "-$name '$option($name)' is not a whole number"
        }
    }
    if {$option(fine) < 1} {
        error "-fine $option(fine): the DAC needs at least one fine bit"
    }
    if {$option(coarse) < 1} {
        error "-coarse $option(coarse): the DAC needs at least one coarse bit"
    }
    if {$option(bits) != $option(fine) + $option(coarse)} {
        error "-bits $option(bits) is not -fine $option(fine) plus -coarse $option(coarse)"
    }
    if {$option(bits) > 14} {
        error "-bits $option(bits) is past the 14 bits that size handles"
    }

    # Limits and targets
    set iunit [si iunit $option(iunit)]
    set span [si span $option(span)]
    set load [si load $option(load)]
    set cvb [si cvb $option(cvb)]
    foreach {name value} [list iunit $iunit span $span load $load] {
        if {$value <= 0} {
            error "-$name $option($name) must be above 0"
        }
    }
    if {$cvb < 0} {
        error "-cvb $option(cvb) must be 0 or more"
    }
    set noise ""
    if {$option(noise) ne ""} {
        set noise [si noise $option(noise)]
        if {$noise <= 0} {
            error "-noise $option(noise) must be above 0"
        }
    }
    foreach name {dnl sigma inl} {
        if {![::avert::ngspice::number $option($name)] || $option($name) <= 0} {
            error "-$name '$option($name)' must be a number above 0"
        }
    }
    if {![::avert::ngspice::number $option(yield)] || $option(yield) <= 0 || $option(yield) >= 1} {
        error "-yield '$option(yield)' must lie between 0 and 1"
    }
    foreach {name least} {samples 1 draws 1000 pairs 10} {
        if {![string is integer -strict $option($name)] || $option($name) < $least} {
            error "-$name '$option($name)' is not a whole number of $least or more"
        }
    }
    if {![string is integer -strict $option(seed)] || $option(seed) < 0 || $option(seed) > 200000} {
        error "-seed '$option(seed)' is not a whole number from 0 to 200000"
    }

    # Corners
    set corners [::avert::corners::select $option(limits) $option(corners)]
    set vdd ""
    dict for {name definition} $corners {
        if {$vdd eq ""} {
            set vdd [dict get $definition vdd]
        } elseif {[dict get $definition vdd] != $vdd} {
            error "the corners differ in supply ([dict get $definition vdd] V at $name), size needs one"
        }
    }

    # Output file and block name
    set out $option(out)
    set block [file rootname [file tail $out]]
    if {![regexp {^[a-z][a-z0-9_]*$} $block]} {
        error "-out $out: the file name must be a lower-case block name such as trim8.tcl"
    }
    ::avert::files::writable [file dirname $out] "-out folder [file dirname $out]"

    # Workers
    set jobs $option(jobs)
    if {$jobs eq ""} {
        set jobs 1
        catch {set jobs [exec nproc]}
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs '$jobs' is not a positive whole number"
    }

    # Tables of every corner, read before any run
    set tables [dict create]
    foreach name [dict keys $corners] {
        dict set tables $name fet [::avert::tables::fet [file join $option(data) nfet_01v8] $name]
        dict set tables $name res [::avert::tables::res [file join $option(data) res_xhigh_po] $name]
    }

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    ::avert::ngspice::check

    return [dict create bits $option(bits) fine $option(fine) coarse $option(coarse) \
                iunit $iunit dnl [expr {double($option(dnl))}] sigma [expr {double($option(sigma))}] \
                inl [expr {double($option(inl))}] \
                span $span samples $option(samples) yield $option(yield) \
                corners $corners vdd $vdd tables $tables seed $option(seed) \
                draws $option(draws) pairs $option(pairs) load $load cvb $cvb noise $noise limits $option(limits) data $option(data) \
                out $out block $block jobs $jobs work $option(work) \
                command "avert size$typed"]
}

proc ::avert::size::say {text} {
    puts "avert size: $text"
    flush stdout
}

# Whole sizing run; returns the written path
proc ::avert::size::run {job} {
    variable unit_cell
    set started [clock milliseconds]
    set fine [dict get $job fine]
    set coarse [dict get $job coarse]
    set fine_units [expr {(1 << $fine) - 1}]
    set coarse_units [expr {(1 << $coarse) - 1}]
    set units [expr {$fine_units + $coarse_units}]
    set resistors [expr {$fine_units + 1}]
    set codes [expr {(1 << [dict get $job bits]) - 1}]
    set iunit [dict get $job iunit]
    set lsb [expr {[dict get $job span] / $codes}]
    dict set job r1 [expr {$lsb / $iunit}]
    set corners [dict keys [dict get $job corners]]
    set nominal [expr {"tt" in $corners ? "tt" : [lindex $corners 0]}]
    say "[dict get $job block]: [dict get $job bits] bits ($fine fine, $coarse coarse), $units units of\
        [format %g $iunit] A, span [format %g [dict get $job span]] V, LSB [format %.4f [expr {$lsb * 1e3}]] mV,\
        R1 [format %.2f [expr {[dict get $job r1] / 1e3}]] kOhm"
    say "tables: [dict get $job data] at [join $corners {, }]"

    # Carry budget by the thesis rule
    lassign [carry_factors $fine] source_factor resistor_factor
    set allowed [expr {[dict get $job dnl] / [dict get $job sigma]}]
    say "carry budget: sigma_carry <= [format %g [dict get $job dnl]]/[format %g [dict get $job sigma]] = [format %.4f $allowed] LSB,\
        sigma_u x [format %.3f $source_factor] and sigma_R x [format %.3f $resistor_factor] summed as RMS"

    # Pass share that each DAC needs
    set samples [dict get $job samples]
    set runs [expr {$samples * [llength $corners]}]
    set from_yield [expr {[dict get $job yield] ** (1.0 / $runs)}]
    set from_sigma [coverage [dict get $job sigma]]
    set need [expr {max($from_yield, $from_sigma)}]
    say "yield rule: $samples samples at [llength $corners] corners all pass with probability [dict get $job yield],\
        so each DAC must pass with [format %.5f $from_yield]; the [format %g [dict get $job sigma]] sigma block target\
        is [format %.5f $from_sigma]; using [format %.5f $need]"

    # Lower bound of the source area, from the thesis rule without resistor error
    set loosest [thesis_sigma_u $fine $allowed 0.0]
    set smallest [source_pick $job $loosest]
    if {$smallest eq ""} {
        error "no source inside the characterised range meets sigma_u [format %.3f [expr {100 * $loosest}]] %\
            at [format %g $iunit] A; I/W must lie inside the current densities of [file join [dict get $job data] nfet_01v8]"
    }

    # Resistor choices
    lassign [resistor_options $job $nominal] options skipped
    foreach line $skipped {
        say "resistor $line, skipped"
    }
    if {[llength $options] == 0} {
        error "no res_xhigh_po width gives R1 [format %.4g [dict get $job r1]] Ohm inside the characterised lengths"
    }
    set options [lsort -real -index 0 [lmap option $options {list [dict get $option area] $option}]]

    # Split: each resistor width against its least source
    set choices {}
    set best ""
    foreach pair $options {
        set option [lindex $pair 1]
        set w [dict get $option w]
        set resistor_area [expr {$resistors * [dict get $option area]}]
        if {$best ne "" && $resistor_area + $units * [dict get $smallest area] >= [dict get $best area]} {
            say "resistor $w um: skipped, its $resistors resistors alone ([format %.0f $resistor_area] um^2) with the least source cannot beat [format %.0f [dict get $best area]] um^2"
            continue
        }
        set sigma_r [dict get $option worst]
        set by_thesis [thesis_sigma_u $fine $allowed $sigma_r]
        say "resistor $w/[dict get $option l] um: sigma_R [percent $sigma_r] (worst corner), yield Monte Carlo of\
            [dict get $job draws] DACs, seed [dict get $job seed]"
        set draws [::avert::yield::draws $fine $coarse $sigma_r [dict get $job draws] [dict get $job seed] \
                       [dict get $job dnl] [dict get $job inl] ::avert::size::drawn]
        set by_yield [::avert::yield::largest $draws $need]
        set target [expr {$by_thesis < 0 ? $by_yield : min($by_thesis, $by_yield)}]
        say "  sigma_u by the thesis rule [expr {$by_thesis < 0 ? "none" : [percent $by_thesis]}],\
            by the yield rule [percent $by_yield], using [percent $target]"
        if {$target <= 0} {
            continue
        }
        set source [source_pick $job $target]
        if {$source eq ""} {
            set floor [source_floor $job]
            say "  no source inside the characterised range meets it; the lowest is\
                [percent [dict get $floor worst]] ([dict get $floor w]/[format %g [dict get $floor l]] um)"
            continue
        }
        set total [expr {$units * [dict get $source area] + $resistor_area}]
        say "  source [source_text $source], $units units [format %.0f [expr {$units * [dict get $source area]}]] um^2\
            and $resistors resistors [format %.0f $resistor_area] um^2: [format %.0f $total] um^2"
        set choice [dict create area $total resistor $option source $source target $target \
                        by_thesis $by_thesis by_yield $by_yield draws $draws]
        lappend choices $choice
        set best [least $choices]
    }
    if {$best eq ""} {
        error "no split of the carry budget can be met inside the characterised range"
    }
    set resistor [dict get $best resistor]

    # Confirm by direct Monte Carlo; one more round if the fit was optimistic
    # A noise study that picks another source sends the loop round again.
    set correction 1.0
    set cpu 0.0
    set plan ""
    set study ""
    set sized 0
    while 1 {
        if {!$sized} {
            for {set round 1} {1} {incr round} {
                set source [dict get $best source]
                say "chosen: source [source_text $source], resistor [dict get $resistor w]/[dict get $resistor l] um,\
                    [format %.0f [dict get $best area]] um^2 of units and resistors"
                set confirmed [confirm $job $source $resistor]
                set cpu [expr {$cpu + [dict get $confirmed cpu]}]
                set sigma_u [dict create]
                set sigma_r [dict create]
                set ratio 0.0
                foreach corner $corners {
                    dict set sigma_u $corner [format %.5f [dict get $confirmed unit $corner]]
                    dict set sigma_r $corner [format %.5f [dict get $confirmed resistor $corner]]
                    set ratio [expr {max($ratio, [dict get $confirmed unit $corner] / [dict get $source sigma $corner])}]
                }
                set worst_u [::tcl::mathfunc::max {*}[dict values $sigma_u]]
                set worst_r [::tcl::mathfunc::max {*}[dict values $sigma_r]]
                set share [::avert::yield::share [dict get $best draws] $worst_u]
                set chance [expr {$share ** $runs}]
                say "confirmed worst sigma_u [percent $worst_u] (fit [percent [dict get $source worst]]), sigma_R\
                    [percent $worst_r]: at sigma_R [percent [dict get $resistor worst]] each DAC passes with\
                    [format %.5f $share], all $runs samples with [format %.3f $chance]"
                if {$chance >= [dict get $job yield]} {
                    break
                }
                if {$round == 2} {
                    error "the confirmed unit sigma misses the yield target after a corrected second round; nothing written"
                }
                if {$plan ne ""} {
                    error "the source of the noise proposal misses the yield target when confirmed; nothing written"
                }
                set correction [expr {$correction * $ratio}]
                say "the fit was optimistic by up to [format %.1f [expr {100 * ($ratio - 1)}]] %, sizing again with the fit scaled by [format %.4f $correction]"
                set scaled [source_pick $job [expr {[dict get $best target] / $correction}]]
                if {$scaled eq ""} {
                    error "no source inside the characterised range meets the corrected target; nothing written"
                }
                dict set best source $scaled
                dict set best area [expr {$units * [dict get $scaled area] + $resistors * [dict get $resistor area]}]
            }

            # Predicted carry sigma from the confirmed sigmas
            set carry [dict create]
            say "corner  sigma_u fit / confirmed   sigma_R fit / confirmed   carry sigma"
            foreach corner $corners {
                set u [dict get $sigma_u $corner]
                set r [dict get $sigma_r $corner]
                set step [carry_sigma $fine $u $r]
                dict set carry $corner [format %.5f $step]
                say [format "%-7s %.3f %% / %.3f %% (%+.1f %%)   %.3f %% / %.3f %%   %.4f LSB" $corner \
                         [expr {100 * [dict get $source sigma $corner]}] [expr {100 * $u}] \
                         [expr {100 * ($u / [dict get $source sigma $corner] - 1)}] \
                         [expr {100 * [dict get $resistor sigma $corner]}] [expr {100 * $r}] $step]
            }

            set sized 1
        }

        # Bias of the array
        set cell [dict merge $unit_cell [dict create src_w [dict get $source w] src_l [dict get $source l] \
                      src_stack [dict get $source stack]]]
        set bias [::avert::bias::size $job $cell $resistor $nominal ::avert::size::say]

        # Noise estimate, at every corner for a noise limit
        set cout [expr {$plan eq "" ? 0.0 : [dict get $plan cout]}]
        set models ""
        if {[dict get $job noise] ne ""} {
            set models [noise_models $job $source $resistor $bias $corners]
        }
        set noise [noise $job $source $resistor $bias $nominal $cout $models]
        if {$plan ne ""} {
            lassign [::avert::lownoise::worst $models [noise_design $source $bias $job $cout]] corner total
            if {$total > [dict get $job noise]} {
                error [format "the adopted design gives %.2f uV at %s with its bias sized again, above -noise %g V;\
                    nothing written" [expr {$total * 1e6}] $corner [dict get $job noise]]
            }
            say [format "noise study: the adopted design gives %.2f uV at %s, its worst corner" [expr {$total * 1e6}] $corner]
        }
        if {[dict get $job noise] eq "" || $plan ne ""} {
            break
        }

        # Noise study, and the change it proposes
        set study [noise_study $job $source $resistor $bias [expr {[dict get $best target] / $correction}] $nominal \
                       $models]
        set plan [dict get $study proposal]
        if {$plan eq ""} {
            error "no design of the noise study meets -noise [format %g [dict get $job noise]] V; nothing written"
        }
        if {[dict get $plan area] == 0.0 && [dict get $plan text] eq [source_text $source]
                && [dict get $plan m] == [dict get $bias design bias_m] && [dict get $plan cvb] == [dict get $job cvb]
                && [dict get $plan cout] == 0.0} {
            say "noise study: the sized design meets the limit, so it is written unchanged"
            set plan ""
            break
        }
        say "noise study: taking the proposal"
        dict set job cvb [dict get $plan cvb]
        dict set job bias_m [dict get $plan m]
        if {[dict get $plan text] ne [source_text $source]} {
            dict set best source [dict get $plan source]
            dict set best area [expr {$units * [dict get $plan source area] + $resistors * [dict get $resistor area]}]
            set correction 1.0
            set sized 0
        }
    }

    # Capacitor at OUT of an adopted noise proposal
    set output {}
    if {$plan ne "" && [dict get $plan cout] > 0} {
        set output [output_capacitor $job [dict get $plan cout] $nominal]
    }

    # Write the configuration
    set values [dict merge $unit_cell [dict create \
        src_w [dict get $source w] src_l [dict get $source l] src_stack [dict get $source stack] \
        res_w [dict get $resistor w] res_l [dict get $resistor l]]]
    set text [config_text $job $best $values $sigma_u $sigma_r $carry $noise $nominal $bias $study $output]
    ::avert::config::parse $text [dict get $job out]
    set written [::avert::files::write_all [list [dict get $job out] $text]]
    say "done in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s wall,\
        ngspice CPU [format %.1f $cpu] s in the confirmation decks"
    return $written
}

proc ::avert::size::percent {value} {
    return "[format %.3f [expr {100.0 * $value}]] %"
}

proc ::avert::size::source_text {source} {
    set l [dict get $source l]
    set count [dict get $source stack]
    set text "[dict get $source w]/$l um"
    if {$count > 1} {
        append text " ($count x [format %g [expr {$l / $count}]])"
    }
    set gmid [dict get $source gmid]
    return "$text, gm/ID [format %.2f [::tcl::mathfunc::min {*}[dict values $gmid]]] to\
        [format %.2f [::tcl::mathfunc::max {*}[dict values $gmid]]], sigma_u [percent [dict get $source worst]]"
}

# Share of a normal population within k sigma
proc ::avert::size::coverage {k} {
    package require math::special
    return [::math::special::erf [expr {$k / sqrt(2.0)}]]
}

# Source and resistor factors of the carry step sigma, in LSB a unit sigma
proc ::avert::size::carry_factors {fine} {
    set units [expr {1 << $fine}]
    return [list [expr {sqrt($units * $units + $units - 1)}] \
                [expr {sqrt(($units - 1) + ($units - 2) ** 2)}]]
}

# Carry step sigma in LSB from unit sigmas
proc ::avert::size::carry_sigma {fine sigma_u sigma_r} {
    lassign [carry_factors $fine] source resistor
    return [expr {hypot($source * $sigma_u, $resistor * $sigma_r)}]
}

# Largest sigma_u that the thesis rule allows beside sigma_r, or -1
proc ::avert::size::thesis_sigma_u {fine allowed sigma_r} {
    lassign [carry_factors $fine] source resistor
    set rest [expr {$allowed ** 2 - ($resistor * $sigma_r) ** 2}]
    if {$rest <= 0} {
        return -1
    }
    return [expr {sqrt($rest) / $source}]
}

# Pick the candidate of least area; the first of equal areas wins
proc ::avert::size::least {candidates} {
    set best ""
    foreach candidate $candidates {
        if {$best eq "" || [dict get $candidate area] < [dict get $best area]} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "no candidate meets the limits"
    }
    return $best
}

# Bracket a value in a sorted list; returns the two neighbours and the
# log-space weight of the upper one
proc ::avert::size::bracket {values value what} {
    set low [lindex $values 0]
    set high [lindex $values end]
    if {$value < $low * (1 - 1e-9) || $value > $high * (1 + 1e-9)} {
        error "$what [format %g $value] lies outside the characterised $low to $high"
    }
    for {set index 0} {$index < [llength $values] - 1} {incr index} {
        set a [lindex $values $index]
        set b [lindex $values [expr {$index + 1}]]
        if {$value <= $b * (1 + 1e-9)} {
            set weight [expr {log(max($value, $a) / $a) / log($b / $a)}]
            return [list $a $b [expr {min(1.0, $weight)}]]
        }
    }
    return [list $low $low 0.0]
}

# gm/ID on one table curve at ln(I L/W)
proc ::avert::size::curve_at {rows x} {
    if {$x < [lindex $rows 0 0] || $x > [lindex $rows end 0]} {
        return ""
    }
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {$x <= [lindex $row 0]} {
            lassign $previous x0 y0
            lassign $row x1 y1
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
        }
        set previous $row
    }
    return [lindex $rows end 1]
}

# gm/ID of W, L at a current, between the characterised geometries
# Each curve is read at the same inversion level I L/W, then the four
# neighbours in W and L are weighted in log space.
proc ::avert::size::gmid {fet w l current} {
    lassign [bracket [dict get $fet widths] $w W] w0 w1 tw
    lassign [bracket [dict get $fet lengths] $l L] l0 l1 tl
    set x [expr {log($current * $l / $w)}]
    set values {}
    foreach table_w [list $w0 $w1] {
        foreach table_l [list $l0 $l1] {
            set value [curve_at [dict get $fet curves [list $table_w $table_l]] $x]
            if {$value eq ""} {
                error "[format %g $current] A at W $w L $l lies outside the gm/ID table of $table_w/$table_l um"
            }
            lappend values $value
        }
    }
    lassign $values a b c d
    return [expr {(1 - $tw) * ((1 - $tl) * $a + $tl * $b) + $tw * ((1 - $tl) * $c + $tl * $d)}]
}

# Whether I/W lies inside the current densities the mismatch fit covered
proc ::avert::size::covered {fet w l current} {
    set range [dict get $fet range]
    set lengths [lmap row $range {lindex $row 0}]
    if {[catch {bracket $lengths $l L} found]} {
        return 0
    }
    lassign $found l0 l1 weight
    set row0 [lindex $range [lsearch -exact -real $lengths $l0]]
    set row1 [lindex $range [lsearch -exact -real $lengths $l1]]
    set low [expr {exp((1 - $weight) * log([lindex $row0 1]) + $weight * log([lindex $row1 1]))}]
    set high [expr {exp((1 - $weight) * log([lindex $row0 2]) + $weight * log([lindex $row1 2]))}]
    set density [expr {$current / $w}]
    return [expr {$density >= $low * (1 - 1e-9) && $density <= $high * (1 + 1e-9)}]
}

# Source sigma of I/I at every corner by the fit, or "" outside the tables
proc ::avert::size::source_at {job w l} {
    variable known
    set key [list [dict get $job data] [dict get $job iunit] [dict keys [dict get $job corners]] \
                 [format "%.4f %.4f" $w $l]]
    if {[info exists known($key)]} {
        return $known($key)
    }
    set known($key) [source_eval $job $w $l]
    return $known($key)
}

proc ::avert::size::source_eval {job w l} {
    set current [dict get $job iunit]
    set sigmas [dict create]
    set gmids [dict create]
    dict for {corner tables} [dict get $job tables] {
        set fet [dict get $tables fet]
        set fit [dict get $fet fit]
        if {$w < [dict get $fit w_min] - 1e-9 || $w > [dict get $fit w_max] + 1e-9
                || $l < [dict get $fit l_min] - 1e-9 || $l > [dict get $fit l_max] + 1e-9} {
            return ""
        }
        if {![covered $fet $w $l $current]} {
            return ""
        }
        if {[catch {gmid $fet $w $l $current} value]} {
            return ""
        }
        dict set gmids $corner $value
        dict set sigmas $corner [::avert::pelgrom::fet_sigma [dict get $fet model] $w $l $value]
    }
    return [dict create sigma $sigmas gmid $gmids worst [::tcl::mathfunc::max {*}[dict values $sigmas]]]
}

# Allowed total lengths: parts of at most one model bin, on the grid
proc ::avert::size::stack_of {l} {
    variable grid
    set count [expr {max(1, int(ceil($l / 20.0 - 1e-9)))}]
    set step [expr {$count * $grid}]
    set total [expr {ceil($l / $step - 1e-9) * $step}]
    set count [expr {max(1, int(ceil($total / 20.0 - 1e-9)))}]
    return [list [expr {round($total / $grid) * $grid}] $count]
}

# Least-area source that meets target at every corner by the fit
proc ::avert::size::source_pick {job target} {
    variable width_step
    variable length_step
    set fit [dict get [lindex [dict values [dict get $job tables]] 0] fet fit]
    set w_min [dict get $fit w_min]
    set w_max [dict get $fit w_max]
    set l_min [dict get $fit l_min]
    set l_max [dict get $fit l_max]
    set candidates {}
    set steps [expr {int(round(($w_max - $w_min) / $width_step))}]
    for {set index 0} {$index <= $steps} {incr index} {
        set w [format %.3f [expr {$w_min + $index * $width_step}]]

        # Scan up in length to the first that meets the target
        set failed ""
        set passed ""
        for {set l $l_min} {$l <= $l_max + 1e-9} {set l [expr {$l + $length_step}]} {
            set at [source_at $job $w $l]
            if {$at ne "" && [dict get $at worst] <= $target} {
                set passed $l
                break
            }
            set failed $l
        }
        if {$passed eq ""} {
            continue
        }

        # Narrow the step, then round up onto the stack grid
        if {$failed ne ""} {
            set low $failed
            set high $passed
            while {$high - $low > 0.01} {
                set middle [expr {($low + $high) / 2.0}]
                set at [source_at $job $w $middle]
                if {$at ne "" && [dict get $at worst] <= $target} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set passed $high
        }
        lassign [stack_of $passed] l count
        set at [source_at $job $w $l]
        while {$at eq "" || [dict get $at worst] > $target} {
            lassign [stack_of [expr {$l + 0.005 * $count}]] l count
            if {$l > $l_max + 1e-9} {
                break
            }
            set at [source_at $job $w $l]
        }
        if {$at eq "" || [dict get $at worst] > $target} {
            continue
        }

        # Step back down the grid while the target still holds
        while {1} {
            set shorter [expr {$l - 0.005 * $count}]
            lassign [stack_of $shorter] back back_count
            if {$back_count != $count || $back < $l_min - 1e-9} {
                break
            }
            set below [source_at $job $w $back]
            if {$below eq "" || [dict get $below worst] > $target} {
                break
            }
            set l $back
            set at $below
        }
        lappend candidates [dict create w $w l [format %g $l] stack $count \
                                area [expr {$w * $l}] sigma [dict get $at sigma] \
                                gmid [dict get $at gmid] worst [dict get $at worst]]
    }
    if {[llength $candidates] == 0} {
        return ""
    }
    return [least $candidates]
}

# Lowest sigma_u that any geometry inside the tables reaches at I_U
proc ::avert::size::source_floor {job} {
    variable width_step
    set fit [dict get [lindex [dict values [dict get $job tables]] 0] fet fit]
    set best ""
    set steps [expr {int(round(([dict get $fit w_max] - [dict get $fit w_min]) / $width_step))}]
    for {set index 0} {$index <= $steps} {incr index} {
        set w [format %.3f [expr {[dict get $fit w_min] + $index * $width_step}]]
        lassign [stack_of [dict get $fit l_max]] l
        if {$l > [dict get $fit l_max] + 1e-9} {
            set l [expr {$l - 0.005 * [lindex [stack_of $l] 1]}]
        }
        set at [source_at $job $w $l]
        if {$at ne "" && ($best eq "" || [dict get $at worst] < [dict get $best worst])} {
            set best [dict create w $w l $l worst [dict get $at worst]]
        }
    }
    return $best
}

# Unit resistor of each kit width for R1, inside the characterised lengths
proc ::avert::size::resistor_options {job nominal} {
    variable res_grid
    set r1 [dict get $job r1]
    set options {}
    set skipped {}
    set widths [dict get $job tables $nominal res widths]
    foreach w [lsort -real [dict keys $widths]] {
        lassign [dict get $widths $w] sheet end
        set l [expr {round(($r1 - $end) * $w / $sheet / $res_grid) * $res_grid}]
        set res [dict get $job tables $nominal res]
        if {$l < [dict get $res l_min] || $l > [dict get $res l_max]} {
            lappend skipped "$w um needs l [format %.2f $l] um, outside the characterised [dict get $res l_min] to [dict get $res l_max] um"
            continue
        }
        set sigmas [dict create]
        set values [dict create]
        dict for {corner tables} [dict get $job tables] {
            set res [dict get $tables res]
            if {![dict exists $res widths $w]} {
                error "the resistor tables of $corner have no width $w"
            }
            lassign [dict get $res widths $w] corner_sheet corner_end
            dict set sigmas $corner [::avert::pelgrom::res_sigma $res $w $l]
            dict set values $corner [expr {$corner_sheet * $l / $w + $corner_end}]
        }
        lappend options [dict create w $w l [format %.2f $l] area [expr {$w * $l}] \
                             sigma $sigmas worst [::tcl::mathfunc::max {*}[dict values $sigmas]] \
                             value $values]
    }
    return [list $options $skipped]
}

# Flat lines of one unit cell: source stack, cascode and the switch that is on
# The dump switch carries no current in a unit that is on, so it is left out.
proc ::avert::size::unit_lines {name drain gate source} {
    variable unit_cell
    set model sky130_fd_pr__nfet_01v8
    set count [dict get $source stack]
    set part [format %g [expr {[dict get $source l] / $count}]]
    set lines {}
    set below 0
    for {set index 1} {$index <= $count} {incr index} {
        set above [expr {$index == $count ? "${name}_s" : "${name}_n$index"}]
        lappend lines "X${name}s$index $above $gate $below 0 $model W=[dict get $source w] L=$part"
        set below $above
    }
    dict with unit_cell {
        lappend lines "X${name}c ${name}_c vcas ${name}_s 0 $model W=$cas_w L=$cas_l"
        lappend lines "X${name}w $drain vdd ${name}_c 0 $model W=$sw_w L=$sw_l"
    }
    return $lines
}

# Unit cell pairs: a replica with OUT on VB sets each pair's gate
proc ::avert::size::pairs_deck {job definition source pairs seed} {
    variable unit_cell
    variable out_bias
    set lines [list "* avert size: unit cell pairs at [dict get $definition name], seed $seed" \
                   [string trimright [::avert::characterise::header $definition 1]] ".option seed=$seed"]
    lappend lines "VDD vdd 0 [dict get $definition vdd]" "VCAS vcas 0 [dict get $unit_cell v_cas]" \
        "VOUT out 0 $out_bias"

    # Feed each replica from a current that gives way above the supply. A plain
    # ideal source can settle at a false solution with the gate in kilovolts,
    # and a nodeset on every gate costs more than twice the CPU time.
    set vdd [dict get $definition vdd]
    set names {}
    for {set index 0} {$index < $pairs} {incr index} {
        lappend lines "BR$index vdd g$index I=[format %.6g [dict get $job iunit]]*0.5*(1-tanh((v(g$index)-$vdd)/0.05))"
        lappend lines {*}[unit_lines r$index g$index g$index $source]
        lappend lines "VO$index out o$index 0"
        lappend lines {*}[unit_lines u$index o$index g$index $source]
        lappend names i(vo$index) v(g$index)
    }
    lappend lines .control op "print [join $names]" .endc .end
    return "[join $lines \n]\n"
}

# Resistor pairs through the characterisation deck
proc ::avert::size::resistor_deck {definition resistor pairs seed} {
    variable resistor_device
    set job [dict create device $resistor_device \
                 spec [dict get $::avert::characterise::devices $resistor_device]]
    return [::avert::characterise::res_mismatch_deck $job $definition \
                [dict get $resistor w] [dict get $resistor l] $pairs $seed]
}

# Direct Monte Carlo of the chosen unit cell and resistor at every corner
# Decks keep near devices_a_deck kit devices, each with a seed of its own;
# the numbering is the same at every corner.
proc ::avert::size::confirm {job source resistor} {
    variable devices_a_deck
    set pairs [dict get $job pairs]
    set seed [dict get $job seed]
    set unit_devices [expr {2 * ([dict get $source stack] + 2)}]
    set unit_chunk [expr {max(1, $devices_a_deck / $unit_devices)}]
    set resistor_chunk [expr {$devices_a_deck / 2}]
    set decks {}
    dict for {corner definition} [dict get $job corners] {
        set base [file join [dict get $job work] $corner]
        set number 0
        foreach {chunk size} [::avert::characterise::chunks $pairs $unit_chunk] {
            incr number
            set deck_seed [expr {$seed * 10000 + $number}]
            set folder [file join $base unit_$chunk]
            ::avert::ngspice::prepare $folder [pairs_deck $job $definition $source $size $deck_seed]
            lappend decks [dict create folder $folder corner $corner kind unit pairs $size]
        }
        foreach {chunk size} [::avert::characterise::chunks $pairs $resistor_chunk] {
            incr number
            set deck_seed [expr {$seed * 10000 + $number}]
            set folder [file join $base resistor_$chunk]
            ::avert::ngspice::prepare $folder [resistor_deck $definition $resistor $size $deck_seed]
            lappend decks [dict create folder $folder corner $corner kind resistor pairs $size]
        }
    }
    say "confirming: $pairs unit cell pairs ($unit_devices devices a pair) and $pairs resistor pairs at each corner,\
        [llength $decks] decks on [dict get $job jobs] workers"
    set results [::avert::ngspice::run_all [lmap deck $decks {dict get $deck folder}] [dict get $job jobs] \
                     ::avert::size::progress]

    # Deviation of each pair, single-device sigma
    set values [dict create]
    set cpu 0.0
    set memory 0.0
    foreach deck $decks {
        set folder [dict get $deck folder]
        set result [dict get $results $folder]
        if {[dict get $result status] ne "ok"} {
            error "[dict get $result message] (see [file join $folder run.log])"
        }
        set cpu [expr {$cpu + [dict get $result cpu]}]
        set memory [expr {max($memory, [dict get $result memory])}]
        set key [list [dict get $deck corner] [dict get $deck kind]]
        if {[dict get $deck kind] eq "unit"} {
            set names {}
            foreach index [range [dict get $deck pairs]] {
                lappend names i(vo$index) v(g$index)
            }
            set vdd [dict get $job vdd]
            foreach {value gate} [::avert::ngspice::values $folder $names] {
                if {$gate <= 0 || $gate >= $vdd} {
                    error "a replica gate settled at $gate V, outside the supply, in [file join $folder run.sp]"
                }
                dict lappend values $key [expr {abs($value) / [dict get $job iunit] - 1.0}]
            }
        } else {
            set names [lmap index [range [expr {2 * [dict get $deck pairs]}]] {string cat i(vm $index )}]
            set currents [::avert::ngspice::values $folder $names]
            foreach {first second} $currents {
                set ra [expr {1.0 / abs($first)}]
                set rb [expr {1.0 / abs($second)}]
                dict lappend values $key [expr {2.0 * ($ra - $rb) / ($ra + $rb)}]
            }
        }
    }
    set result [dict create cpu $cpu memory $memory unit {} resistor {}]
    dict for {key list} $values {
        lassign $key corner kind
        if {[llength $list] != $pairs} {
            error "$kind pairs at $corner gave [llength $list] values, expected $pairs"
        }
        dict set result $kind $corner [expr {[::avert::characterise::deviation $list] / sqrt(2.0)}]
    }
    say "confirmation used [format %.1f $cpu] s of ngspice CPU, largest deck [format %.0f $memory] MB"
    return $result
}

proc ::avert::size::range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

proc ::avert::size::drawn {done total} {
    say "  $done of $total DACs drawn"
}

proc ::avert::size::progress {folder result done total} {
    if {$done % 8 == 0 || $done == $total} {
        say "  $done of $total decks done"
    }
}

# Noise deck: unit A on a replica's VB line behind cvb, unit B on a quiet line
# Unit C, on a copy of the quiet line with an AC source in its gate, gives
# the unit's gm and its gate capacitance on VB.
proc ::avert::size::noise_deck {job definition source} {
    variable unit_cell
    variable out_bias
    variable band
    variable probe_frequency
    lassign $band low high
    set current [format %.6g [dict get $job iunit]]
    set lines [list "* avert size: unit and VB line noise at [dict get $definition name]" \
                   [string trimright [::avert::characterise::header $definition 0]]]
    lappend lines "VDD vdd 0 [dict get $definition vdd]" "VCAS vcas 0 [dict get $unit_cell v_cas]"

    set start [format %g [expr {[dict get $definition vdd] / 3.0}]]
    lappend lines ".nodeset v(ga)=$start v(gb)=$start"

    # Give .noise an input that nothing else sees
    lappend lines "VIN in 0 dc 0 ac 1" "RIN in 0 1"
    lappend lines "IA vdd ga $current" {*}[unit_lines ra ga ga $source]
    if {[dict get $job cvb] > 0} {
        lappend lines "CVB ga 0 [format %.6g [dict get $job cvb]]"
    }
    lappend lines "IB vdd gb $current" {*}[unit_lines rb gb gb $source] "CQUIET gb 0 1"
    foreach name {a b} {
        lappend lines "VOUT$name out$name 0 $out_bias" "VS$name out$name d$name 0" \
            {*}[unit_lines u$name d$name g$name $source] "H$name n$name 0 VS$name 1"
    }
    lappend lines "EC gc0 0 gb 0 1" "VGC gc gc0 dc 0 ac 1" "VOUTc outc 0 $out_bias" "VSc outc dc 0" \
        {*}[unit_lines uc dc gc $source]
    set frequency [format %g $probe_frequency]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "noise v(na) VIN dec 20 $low $high" "setplot noise1" "wrdata noise_a.txt onoise_spectrum" \
        "noise v(nb) VIN dec 20 $low $high" "setplot noise3" "wrdata noise_b.txt onoise_spectrum" \
        "ac lin 1 $frequency $frequency" "let unit_gm = abs(real(i(vsc)))" \
        "let unit_cgate = abs(imag(i(vgc)))/(2*pi*$frequency)" "print unit_gm unit_cgate" \
        .endc .end
    return "[join $lines \n]\n"
}

# Value of the bias's R_B at a corner, from the resistor table
proc ::avert::size::rb_value {job bias corner} {
    set design [dict get $bias design]
    set table [dict get $job tables $corner res]
    set width [dict get $design rb_w]
    if {![dict exists $table widths $width]} {
        error "the resistor table at $corner has no width $width for R_B"
    }
    lassign [dict get $table widths $width] sheet end
    set count [expr {[dict get $design rb_top] + [dict get $design rb_cas]}]
    return [expr {$count * ($sheet * [dict get $design rb_l] / $width + $end)}]
}

# Run the noise decks of some corners side by side
# Returns corner -> model: the quiet unit's spectrum, its gm and gate
# capacitance, the line of a one-unit replica as measured, and what the
# hand model needs of the sized block.
proc ::avert::size::noise_models {job source resistor bias corners} {
    variable band
    variable wiring
    set folders [dict create]
    foreach corner $corners {
        set folder [file join [dict get $job work] noise_$corner]
        ::avert::ngspice::prepare $folder [noise_deck $job [dict get $job corners $corner] $source]
        dict set folders $corner $folder
    }
    set results [::avert::ngspice::run_all [dict values $folders] [dict get $job jobs] ::avert::characterise::quiet]
    set points [expr {20 * int(round(log10([lindex $band 1] / [lindex $band 0])))} + 1]
    set models [dict create]
    dict for {corner folder} $folders {
        set result [dict get $results $folder]
        if {[dict get $result status] ne "ok"} {
            error "[dict get $result message] (see [file join $folder run.log])"
        }
        set with_line [::avert::ngspice::table $folder noise_a.txt {frequency onoise_spectrum} $points]
        set alone [::avert::ngspice::table $folder noise_b.txt {frequency onoise_spectrum} $points]
        lassign [::avert::ngspice::values $folder {unit_gm unit_cgate}] gm cgate
        if {$gm <= 0 || $cgate <= 0} {
            error "the noise deck at $corner gives gm $gm S and gate capacitance $cgate F (see [file join $folder run.log])"
        }
        set spectrum {}
        set line {}
        foreach row_a $with_line row_b $alone {
            lassign $row_a frequency density_a
            lassign $row_b - density_b
            lappend spectrum $frequency [expr {$density_b ** 2}]
            lappend line $frequency [expr {max(0.0, $density_a ** 2 - $density_b ** 2)}]
        }
        dict set models $corner [dict create spectrum $spectrum replica_line $line gm $gm cgate $cgate \
            gmid [dict get $source gmid $corner] gate [expr {[dict get $source w] * [dict get $source l]}] \
            kelvin [expr {[dict get $job corners $corner temp] + 273.15}] \
            r1 [dict get $resistor value $corner] rb [rb_value $job $bias $corner] \
            m [dict get $bias design bias_m] cvb [dict get $job cvb] \
            coarse [expr {(1 << [dict get $job coarse]) - 1}] fine [expr {(1 << [dict get $job fine]) - 1}] \
            load [dict get $job load] wiring $wiring]
    }
    return $models
}

# Design of the sized block in the terms of the noise model
proc ::avert::size::noise_design {source bias job cout} {
    return [dict create gmid [dict get $source gmid] gate [expr {[dict get $source w] * [dict get $source l]}] \
                m [dict get $bias design bias_m] cvb [dict get $job cvb] cout $cout \
                text [source_text $source]]
}

# Hand noise estimate at full scale with the unit, VB line and resistor terms
# The unit's spectrum, gm and gate capacitance come from .noise and .ac of one
# unit; the VB line is the bias's mirror and R_B behind the VB capacitor and
# every gate on the line; the output is R1 + R2 with the load and wiring.
proc ::avert::size::noise {job source resistor bias corner {cout 0.0} {models ""}} {
    variable band
    variable wiring
    variable charge
    if {$models eq ""} {
        set models [noise_models $job $source $resistor $bias [list $corner]]
    }
    set model [dict get $models $corner]
    set design [noise_design $source $bias $job $cout]
    dict set design gmid [dict get $source gmid $corner]
    set figures [::avert::lownoise::estimate $model $design]
    set factor ""
    foreach {frequency density} [dict get $model spectrum] {
        if {$factor eq "" && $frequency >= 1e5 * 0.999} {
            set factor [expr {$density / (2 * $charge * [dict get $job iunit])}]
        }
    }
    set estimate [dict create corner $corner factor $factor model $model]
    foreach key {unit bias resistor total} {
        dict set estimate $key [expr {[dict get $figures $key] * 1e6}]
    }
    set capacitance [expr {[dict get $job load] + $wiring + $cout}]
    say [format "noise at %s, full scale, %g Hz to %g Hz into %g pF: units %.0f uV (%.2f x 2qI a unit at 100 kHz),\
        VB line %.0f uV (M %d, %g pF and %.3f pF of gate a unit), resistors %.0f uV, total %.0f uV rms" \
             $corner {*}$band [expr {$capacitance * 1e12}] [dict get $estimate unit] $factor \
             [dict get $estimate bias] [dict get $design m] [expr {[dict get $job cvb] * 1e12}] \
             [expr {[dict get $model cgate] * 1e12}] [dict get $estimate resistor] [dict get $estimate total]]
    return $estimate
}

# Sources of lower gm/ID than the sized one that still meet the sigma target
# The tables are scanned on a coarse grid, and a source is kept only where
# no smaller gate reaches as low a gm/ID at the nominal corner.
proc ::avert::size::quieter_sources {job sized target nominal} {
    variable study_width_step
    variable study_length_step
    set fit [dict get [lindex [dict values [dict get $job tables]] 0] fet fit]
    set ceiling [dict get $sized gmid $nominal]
    set found {}
    set w [dict get $fit w_min]
    while {$w <= [dict get $fit w_max] + 1e-9} {
        set l [dict get $fit l_min]
        while {$l <= [dict get $fit l_max] + 1e-9} {
            lassign [stack_of $l] length count
            set l [expr {$l + $study_length_step}]
            if {$length > [dict get $fit l_max] + 1e-9} {
                continue
            }
            set at [source_at $job $w $length]
            if {$at eq "" || [dict get $at worst] > $target || [dict get $at gmid $nominal] >= $ceiling} {
                continue
            }
            lappend found [dict merge $at [dict create w [format %g $w] l $length stack $count \
                                               area [expr {$w * $length}]]]
        }
        set w [expr {$w + $study_width_step}]
    }
    set kept {}
    set lowest $ceiling
    foreach source [lsort -real -command {apply {{a b} {
        expr {[dict get $a area] < [dict get $b area] ? -1 : [dict get $a area] > [dict get $b area] ? 1 : 0}}}} $found] {
        if {[dict get $source gmid $nominal] < $lowest} {
            lappend kept $source
            set lowest [dict get $source gmid $nominal]
        }
    }
    return $kept
}

# Print one design of the study
proc ::avert::size::study_line {label design nominal} {
    say [format "noise study: %s: source %s, M %d, VB capacitor %.3g pF, %.3g pF at OUT; %.1f uV at %s, area %+.0f um^2" \
             $label [dict get $design text] [dict get $design m] [expr {[dict get $design cvb] * 1e12}] \
             [expr {[dict get $design cout] * 1e12}] [expr {[dict get $design noise] * 1e6}] \
             [dict get $design corner] [dict get $design area]]
}

# Noise study: the least-area change that meets -noise at every corner
# The levers are a source of lower gm/ID from the tables, a larger mirror
# ratio within the bias budget, a larger VB capacitor and a capacitor at OUT
# that keeps the mid-code step within the settling limit at the corner with
# the most resistance.
proc ::avert::size::noise_study {job source resistor bias target nominal models} {
    variable wiring
    variable unit_cell
    variable array_share
    variable block_share
    set limit [dict get $job noise]
    set corners [dict keys [dict get $job corners]]
    set base [noise_design $source $bias $job 0.0]
    dict set base source $source

    # Settling budget at the corner with the most resistance
    set settle_row [::avert::corners::spec [dict get $job limits] settling]
    if {![dict exists $settle_row unit] || [dict get $settle_row unit] ne "us"} {
        error "the settling row of [dict get $job limits] is not given in us"
    }
    set r1_max 0.0
    foreach corner $corners {
        set r1_max [expr {max($r1_max, [dict get $resistor value $corner])}]
    }
    set settle [dict create limit [expr {[::avert::corners::bound [dict get $job limits] settling max] * 1e-6}] \
                    r1 $r1_max units [expr {1 << [dict get $job fine]}] load [dict get $job load] wiring $wiring]

    # Mirror ratio within the bias budget at the corner that draws the most
    set ratio 0.0
    dict for {corner figures} [dict get $bias checked] {
        set ratio [expr {max($ratio, [dict get $figures iref] / ([dict get $bias design bias_m] * [dict get $job iunit]))}]
    }
    set m_max [expr {max([dict get $bias design bias_m], int(floor($::avert::bias::budget / ([dict get $job iunit] * $ratio))))}]

    # Area of the parts that change
    set area [dict create array $array_share \
                  replica_rest [expr {[dict get $unit_cell cas_w] * [dict get $unit_cell cas_l] \
                                          + [dict get $unit_cell sw_w] * [dict get $unit_cell sw_l]}] \
                  rb [dict get $bias area resistor] cvb [dict get $bias area capacitor] \
                  density [expr {[dict get $bias probe] / ($::avert::bias::cap_width * $::avert::bias::cap_length)}]]
    if {[dict get $job cvb] <= 0} {
        error "the noise study needs a VB capacitor to scale (-cvb above 0)"
    }

    # Sources: the sized one first
    set sources [list [dict create gmid [dict get $source gmid] gate [dict get $base gate] text [dict get $base text] \
                           source $source]]
    set quieter [quieter_sources $job $source $target $nominal]
    foreach candidate $quieter {
        lappend sources [dict create gmid [dict get $candidate gmid] gate [dict get $candidate area] \
                             text [source_text $candidate] source $candidate]
    }
    say [format "noise study: limit %.1f uV at %s; up to %.3g pF at OUT settles within %g %% of %g us at the\
        corner with the most resistance; M up to %d within the %g uA bias budget" [expr {$limit * 1e6}] \
             [join $corners {, }] [expr {[::avert::lownoise::largest_cout $settle] * 1e12}] \
             [expr {100 * $::avert::lownoise::settle_share}] [expr {[dict get $settle limit] * 1e6}] $m_max \
             [expr {$::avert::bias::budget * 1e6}]]
    if {[llength $quieter]} {
        say "noise study: [llength $quieter] sources of the tables meet sigma_u [percent $target] at a lower gm/ID,\
            the lowest [format %.2f [dict get [lindex $quieter end] gmid $nominal]] at $nominal"
    } else {
        say "noise study: no source of the tables meets sigma_u [percent $target] at a lower gm/ID than\
            [format %.2f [dict get $source gmid $nominal]] at $nominal"
    }
    set result [::avert::lownoise::study $models $base $sources $limit $settle $area $m_max]

    # Report each corner of the sized design and of the proposal
    set proposal [dict get $result proposal]
    set shown [list sized [dict get $result base]]
    if {$proposal ne ""} {
        lappend shown proposal $proposal
    } else {
        lappend shown quietest [dict get $result quietest]
    }
    foreach {label design} $shown {
        study_line $label $design $nominal
        foreach corner $corners {
            set at [dict merge $design [dict create gmid [dict get $design gmid $corner]]]
            set figures [::avert::lownoise::estimate [dict get $models $corner] $at]
            say [format "noise study:   %-7s units %.1f uV, VB line %.1f uV, resistors %.1f uV, total %.1f uV" $corner \
                     {*}[lmap key {unit bias resistor total} {expr {[dict get $figures $key] * 1e6}}]]
        }
    }
    set block [expr {$block_share + [dict get [expr {$proposal ne "" ? $proposal : [dict get $result quietest]}] area]}]
    set area_limit [::avert::corners::bound [dict get $job limits] area max]
    say [format "noise study: %d designs searched; the %s comes to about %.0f um^2 by the layout plan's shares,\
        against the area row's %g um^2" [dict get $result searched] \
             [expr {$proposal ne "" ? "proposal" : "quietest"}] $block $area_limit]
    dict set result block $block
    return $result
}

# MOS capacitor at OUT, sized like the VB capacitor at the full-scale output
proc ::avert::size::output_capacitor {job target nominal} {
    set definition [dict get $job corners $nominal]
    set level [format %g [expr {[dict get $job vdd] - [dict get $job span]}]]
    set folder [file join [dict get $job work] output_probe]
    set lines [list "* avert size: capacitor probe at OUT at $nominal" \
                   [string trimright [::avert::characterise::header $definition 0]] "VOUT out 0 $level"]
    lappend lines {*}[::avert::bias::probe_lines out $::avert::bias::cap_width $::avert::bias::cap_length 1]
    lappend lines .control op {*}[::avert::bias::probe_control] .endc .end
    ::avert::ngspice::prepare $folder "[join $lines \n]\n"
    ::avert::bias::simulate [list $folder] 1
    set probe [lindex [::avert::ngspice::values $folder probe_c] 0]
    set sized [::avert::bias::capacitor $target $probe $::avert::bias::cap_width $::avert::bias::cap_length]
    say [format "noise study: nfet_01v8 %g/%g um gives %.4f pF at OUT %s V, so the OUT capacitor is %d x %s/%s um" \
             $::avert::bias::cap_width $::avert::bias::cap_length [expr {$probe * 1e12}] $level \
             [dict get $sized cvb_m] [dict get $sized cvb_w] [dict get $sized cvb_l]]
    return [list cout_w [dict get $sized cvb_w] cout_l [dict get $sized cvb_l] cout_m [dict get $sized cvb_m]]
}

# Configuration text: the drawn values, then the recorded figures
proc ::avert::size::config_text {job best values sigma_u sigma_r carry noise nominal bias {study ""} {output {}}} {
    set source [dict get $best source]
    set resistor [dict get $best resistor]
    set lines [list "# written by [dict get $job command]"]
    lappend lines "# Unit source [source_text $source] by the fit." \
        "# Thesis rule sigma_u [expr {[dict get $best by_thesis] < 0 ? "none" : [percent [dict get $best by_thesis]]}],\
yield rule [percent [dict get $best by_yield]]; units and resistors [format %.1f [dict get $best area]] um^2." \
        "# Noise figures are the hand estimate at [dict get $noise corner] and full scale, with the bias mirror's VB line behind\
[format %g [expr {[dict get $job cvb] * 1e12}]] pF and a [format %g [expr {[dict get $job load] * 1e12}]] pF load." \
        [::avert::bias::comment $bias]
    if {$study ne ""} {
        set sized [dict get $study base]
        lappend lines [format "# Noise study for %.1f uV: the sized design gave %.1f uV at %s; %s." \
                           [expr {[dict get $study limit] * 1e6}] [expr {[dict get $sized noise] * 1e6}] \
                           [dict get $sized corner] [expr {[dict get $study proposal] eq "" ? "nothing met it" : \
                               [format "this design gives %.1f uV at %s for %+.0f um^2" \
                                    [expr {[dict get $study proposal noise] * 1e6}] [dict get $study proposal corner] \
                                    [dict get $study proposal area]]}]]
    }
    set r1 [dict get $resistor value $nominal]
    foreach {key value} [list \
            block [dict get $job block] bits [dict get $job bits] fine [dict get $job fine] \
            i_unit [format %g [dict get $job iunit]] vdd [format %g [dict get $job vdd]] \
            span [format %g [dict get $job span]] \
            src_w [format %g [dict get $values src_w]] src_l [format %g [dict get $values src_l]] \
            src_stack [dict get $values src_stack] \
            src_gmid [format %.3f [dict get $source gmid $nominal]] \
            cas_w [dict get $values cas_w] cas_l [dict get $values cas_l] \
            sw_w [dict get $values sw_w] sw_l [dict get $values sw_l] \
            res_w [format %g [dict get $values res_w]] res_l [format %.2f [dict get $values res_l]] \
            r1 [format %.1f $r1] v_cas [dict get $values v_cas] \
            {*}[::avert::bias::values $bias] {*}$output \
            sigma_u [list {*}$sigma_u] sigma_r [list {*}$sigma_r] \
            carry_sigma_lsb [list {*}$carry] \
            noise_unit_uv [format %.1f [dict get $noise unit]] noise_bias_uv [format %.1f [dict get $noise bias]] \
            noise_res_uv [format %.1f [dict get $noise resistor]] noise_uv [format %.1f [dict get $noise total]]] {
        lappend lines [list $key $value]
    }
    return "[join $lines \n]\n"
}
