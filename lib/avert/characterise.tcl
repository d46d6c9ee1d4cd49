# Device characterisation
package provide avert::characterise 0.1
package require avert::pdk
package require avert::corners
package require avert::ngspice
package require avert::pelgrom
package require avert::files
package require avert::options

namespace eval ::avert::characterise {
    # Kit devices, with the drawing limits and the longest model bin
    variable devices {
        nfet_01v8 {
            kind fet polarity n model sky130_fd_pr__nfet_01v8
            wmin 0.42 lmin 0.15 lbin 20 widths {0.42 1 4} density {2e-8 5e-6}
        }
        pfet_01v8 {
            kind fet polarity p model sky130_fd_pr__pfet_01v8
            wmin 0.42 lmin 0.15 lbin 20 widths {0.42 1 4} density {1e-8 2e-6}
        }
        res_xhigh_po {
            kind res model sky130_fd_pr__res_xhigh_po
            lmin 0.5 widths {0.35 0.69 1.41 2.85 5.73}
        }
    }
    variable grid 0.005
    variable deck_devices 1000

    # Options: name, default, kind, meaning
    variable summary "Measures one kit device at each corner and writes its gm/ID, mismatch\nand Pelgrom fit tables to OUT/DEVICE."
    variable table {
        device  {} required {kit device: nfet_01v8, pfet_01v8 or res_xhigh_po}
        L       {} required {channel or resistor lengths in um, a list}
        mc      {} required {pairs for each geometry and current density, 2 or more}
        seed    {} required {base seed, 0 to 200000}
        W       {} {} {widths in um, a list (default 0.42 1 4 for transistors, the five kit widths for res_xhigh_po)}
        density {} {} {mirror currents in A per square, at least one weak and one strong (default 2e-8 5e-6 for nfet_01v8, 1e-8 2e-6 for pfet_01v8)}
        area    {} {} {least and greatest gate area in um^2 of the mismatch geometries (default all)}
        corners {tt ss ff ss_hot} {} {corners by name, as the limits file defines them}
        limits  signoff/trim8.limits.toml {} {locked limits file that defines the corners}
        out     build/data/sky130 untyped {folder of the tables, written as OUT/DEVICE/NAME_CORNER.txt}
        force   {} {flag untyped} {overwrite tables that another command line wrote}
        jobs    {} untyped {ngspice runs side by side, one thread each (default the number of cores)}
        work    build/characterise untyped {folder of the run folders}
    }
    variable sweep {start 0.1 stop 1.8 step 0.025}
    variable drop 0.05
}

# Run the command line; returns the written paths
proc ::avert::characterise::main {arguments} {
    set job [options $arguments]
    return [run $job]
}

# Read and check the options into a job dict
proc ::avert::characterise::options {arguments} {
    variable devices
    variable grid
    variable table
    lassign [::avert::options::parse $arguments $table] given typed
    array set option $given

    # Device
    set device $option(device)
    if {![dict exists $devices $device]} {
        error "unknown device '$device' (known: [join [dict keys $devices] {, }])"
    }
    set spec [dict get $devices $device]
    set kind [dict get $spec kind]

    # Counts
    set mc $option(mc)
    if {![string is integer -strict $mc] || $mc < 2} {
        error "-mc '$mc' is not a whole number of 2 or more"
    }
    set seed $option(seed)
    if {![string is integer -strict $seed] || $seed < 0 || $seed > 200000} {
        error "-seed '$seed' is not a whole number from 0 to 200000"
    }

    # Lengths and widths
    set lengths [numbers L $option(L) [dict get $spec lmin]]
    if {$option(W) eq ""} {
        set option(W) [dict get $spec widths]
    }
    if {$kind eq "res"} {
        set widths [numbers W $option(W) 0]
        foreach w $widths {
            if {[lsearch -real [dict get $spec widths] $w] < 0} {
                error "W $w is not a width of $device (the kit's widths: [join [dict get $spec widths] {, }])"
            }
        }
        foreach l $lengths {
            on_grid L $l
        }
    } else {
        set widths [numbers W $option(W) [dict get $spec wmin]]
        foreach w $widths {
            on_grid W $w
        }
        foreach l $lengths {
            lassign [stack $l [dict get $spec lbin]] count part
            on_grid "L $l as $count devices of" $part
        }
    }

    # Gate area of the mismatch geometries
    set area {0 inf}
    if {$option(area) ne ""} {
        if {$kind ne "fet"} {
            error "-area is for transistors, not $device"
        }
        set area [numbers area $option(area) 0]
        if {[llength $area] != 2 || [lindex $area 0] >= [lindex $area 1]} {
            error "-area '$option(area)' is not a least and a greatest gate area in um^2"
        }
    }

    # Geometries of the fit
    set inside 0
    set fitted {}
    foreach w $widths {
        foreach l $lengths {
            if {$w * $l >= [lindex $area 0] && $w * $l <= [lindex $area 1]} {
                incr inside
                if {$w ni $fitted} {
                    lappend fitted $w
                }
            }
        }
    }
    set within [expr {$option(area) eq "" ? "" : " within -area $option(area)"}]
    if {$inside < 3} {
        error "the W and L lists give only $inside geometries$within, a fit needs 3"
    }
    if {[llength $fitted] < 2} {
        error "the geometries of the W and L lists$within have only one width, a fit needs 2 to find its width term"
    }

    # Current densities
    set density {}
    if {$kind eq "fet"} {
        if {$option(density) eq ""} {
            set option(density) [dict get $spec density]
        }
        set density [numbers density $option(density) 0]
        if {[llength $density] < 2} {
            error "-density needs at least two current densities (A a square), one weak and one strong"
        }
    } elseif {$option(density) ne ""} {
        error "-density is for transistors, not $device"
    }

    # Corners
    set corners [::avert::corners::select $option(limits) $option(corners)]

    # Workers
    set jobs $option(jobs)
    if {$jobs eq ""} {
        set jobs 1
        catch {set jobs [exec nproc]}
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs '$jobs' is not a positive whole number"
    }

    # Kit and programs
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    ::avert::ngspice::check

    # Folders and tables, before any deck runs
    set command "avert characterise$typed"
    set folder [file join $option(out) $device]
    ::avert::files::writable $folder "-out folder $option(out)"
    ::avert::files::writable [file join $option(work) $device] "-work folder $option(work)"
    set names [expr {$kind eq "fet" ? {gmid mismatch fit} : {resistance mismatch fit}}]
    set paths {}
    foreach corner [dict keys $corners] {
        foreach name $names {
            lappend paths [file join $folder ${name}_$corner.txt]
        }
    }
    if {!$option(force)} {
        refuse_overwrite $paths $command
    }

    return [dict create device $device spec $spec kind $kind \
                lengths [lsort -real $lengths] widths [lsort -real $widths] \
                density [lsort -real $density] area $area mc $mc seed $seed corners $corners \
                out $option(out) work [file join $option(work) $device] jobs $jobs \
                command $command]
}

# Refuse to overwrite a table that another command line wrote
proc ::avert::characterise::refuse_overwrite {paths command} {
    set others {}
    foreach path $paths {
        if {![file exists $path]} {
            continue
        }
        set first ""
        if {[file isfile $path]} {
            catch {
                set channel [open $path r]
                try {
                    gets $channel first
                } finally {
                    close $channel
                }
            }
        }
        if {$first ne "# written by $command"} {
            lappend others $path $first
        }
    }
    if {![llength $others]} {
        return
    }
    lassign $others path first
    if {[string match "# written by *" $first]} {
        set by "was written by '[string range $first 13 end]'"
    } else {
        set by "does not name the command line that wrote it"
    }
    set count [expr {[llength $others] / 2}]
    set more [expr {$count > 1 ? " (and [expr {$count - 1}] more tables)" : ""}]
    error "$path $by$more, so this run would overwrite it; give -force to overwrite, or choose another -out"
}

# Check a list of positive numbers at or above a minimum
proc ::avert::characterise::numbers {name text least} {
    if {![string is list $text] || [llength $text] == 0} {
        error "-$name '$text' is not a list of numbers"
    }
    set seen {}
    foreach value $text {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
        if {$value <= 0} {
            error "$name $value is not positive"
        }
        if {$value < $least} {
            error "$name $value is below the kit's least $least"
        }
        if {[lsearch -real $seen $value] >= 0} {
            error "$name $value is given twice"
        }
        lappend seen $value
    }
    return $seen
}

# Check a dimension against the drawing grid
proc ::avert::characterise::on_grid {name value} {
    variable grid
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$name [format %.6g $value] um is off the $grid um grid"
    }
}

# Split a length into a series stack of equal devices within the model bins
proc ::avert::characterise::stack {length longest} {
    set count [expr {int(ceil(double($length) / $longest - 1e-9))}]
    return [list $count [expr {double($length) / $count}]]
}

# Name a dimension for file and node names, 0.42 -> 0p42
proc ::avert::characterise::tag {value} {
    return [string map {. p} [format %g $value]]
}

# Build, run and reduce every deck, then write all tables or none
proc ::avert::characterise::run {job} {
    set device [dict get $job device]
    set decks [plan $job]
    set corners [dict keys [dict get $job corners]]
    puts "avert characterise: $device at [join $corners {, }], [llength $decks] decks on [dict get $job jobs] workers in [dict get $job work]"
    flush stdout

    # Write the decks
    file delete -force -- [dict get $job work]
    set folders {}
    foreach deck $decks {
        ::avert::ngspice::prepare [dict get $deck folder] [dict get $deck text]
        lappend folders [dict get $deck folder]
        set labels([dict get $deck folder]) [dict get $deck label]
    }

    # Run them side by side
    set results [::avert::ngspice::run_all $folders [dict get $job jobs] \
                     [list ::avert::characterise::progress [array get labels]]]
    set failed {}
    dict for {folder result} $results {
        if {[dict get $result status] ne "ok"} {
            lappend failed "$labels($folder): [dict get $result message] (see [file join $folder run.log])"
        }
    }
    if {[llength $failed]} {
        set shown [lrange $failed 0 4]
        if {[llength $failed] > 5} {
            lappend shown "and [expr {[llength $failed] - 5}] more"
        }
        error "nothing written: [llength $failed] of [llength $decks] decks failed\n[join $shown \n]"
    }

    # Reduce each corner into its tables
    set files {}
    try {
        foreach corner $corners {
            if {[dict get $job kind] eq "fet"} {
                lappend files {*}[fet_tables $job $corner $decks]
            } else {
                lappend files {*}[res_tables $job $corner $decks]
            }
        }
    } on error {message} {
        error "nothing written: $message"
    }
    return [write [file join [dict get $job out] $device] $files]
}

# Print one finished deck
proc ::avert::characterise::progress {labels folder result done total} {
    set label [dict get $labels $folder]
    if {[dict get $result status] eq "ok"} {
        puts [format "avert characterise: \[%d/%d\] %s: %.2f s cpu, %.0f MB" \
                  $done $total $label [dict get $result cpu] [dict get $result memory]]
    } else {
        puts "avert characterise: \[$done/$total\] $label: FAILED, [dict get $result message]"
    }
    flush stdout
}

# List every deck of the job
proc ::avert::characterise::plan {job} {
    variable deck_devices
    set decks {}
    set device [dict get $job device]
    set spec [dict get $job spec]
    set seed [dict get $job seed]
    foreach {corner definition} [dict get $job corners] {
        set base [file join [dict get $job work] $corner]
        set number 0
        if {[dict get $job kind] eq "fet"} {
            lappend decks [dict create kind sweep corner $corner \
                               folder [file join $base sweep] \
                               label "$device $corner gm/ID sweep" \
                               text [fet_sweep_deck $job $definition]]
            foreach w [dict get $job widths] {
                foreach l [dict get $job lengths] {
                    lassign [dict get $job area] least greatest
                    if {$w * $l < $least || $w * $l > $greatest} {
                        continue
                    }
                    lassign [stack $l [dict get $spec lbin]] count part
                    foreach density [dict get $job density] {
                        set pairs_a_deck [expr {max(1, $deck_devices / (2 * $count))}]
                        foreach {chunk pairs} [chunks [dict get $job mc] $pairs_a_deck] {
                            incr number
                            set deck_seed [expr {$seed * 10000 + $number}]
                            set name "w[tag $w]_l[tag $l]_d[tag $density]_$chunk"
                            set current [expr {$density * $w / $l}]
                            lappend decks [dict create kind mismatch corner $corner \
                                               folder [file join $base $name] \
                                               w $w l $l count $count density $density \
                                               current $current pairs $pairs \
                                               label "$device $corner mismatch w $w l $l ($count x [format %g $part]) [format %g $density] A/sq, $pairs pairs, seed $deck_seed" \
                                               text [fet_mismatch_deck $job $definition $w $l $current $pairs $deck_seed]]
                        }
                    }
                }
            }
        } else {
            lappend decks [dict create kind resistance corner $corner \
                               folder [file join $base resistance] \
                               label "$device $corner resistance" \
                               text [res_value_deck $job $definition]]
            foreach w [dict get $job widths] {
                foreach l [dict get $job lengths] {
                    foreach {chunk pairs} [chunks [dict get $job mc] [expr {$deck_devices / 2}]] {
                        incr number
                        set deck_seed [expr {$seed * 10000 + $number}]
                        set name "w[tag $w]_l[tag $l]_$chunk"
                        lappend decks [dict create kind mismatch corner $corner \
                                           folder [file join $base $name] \
                                           w $w l $l pairs $pairs \
                                           label "$device $corner mismatch w $w l $l, $pairs pairs, seed $deck_seed" \
                                           text [res_mismatch_deck $job $definition $w $l $pairs $deck_seed]]
                    }
                }
            }
        }
        if {$number >= 10000} {
            error "$number decks a corner is too many for the seed scheme (at most 9999)"
        }
    }
    return $decks
}

# Split a pair count into nearly equal chunks of at most size
proc ::avert::characterise::chunks {total size} {
    set count [expr {($total + $size - 1) / $size}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$index + 1}] [expr {$total / $count + ($index < $total % $count)}]
    }
    return $result
}

# Kit header for a corner, with or without mismatch
proc ::avert::characterise::header {definition mismatch} {
    set corner [dict create process [dict get $definition process] \
                    temp [dict get $definition temp] mismatch $mismatch]
    foreach key {res cap} {
        if {[dict exists $definition $key]} {
            dict set corner $key [dict get $definition $key]
        }
    }
    return [::avert::pdk::header $corner]
}

# One stack of equal devices between drain and the supply rail
# Devices are numbered from the rail up, and the rail is the source and bulk.
proc ::avert::characterise::stack_lines {job name drain gate rail w l} {
    set spec [dict get $job spec]
    lassign [stack $l [dict get $spec lbin]] count part
    set model [dict get $spec model]
    set lines {}
    set below $rail
    for {set index 1} {$index <= $count} {incr index} {
        set above [expr {$index == $count ? $drain : "${name}_n$index"}]
        lappend lines "X${name}s$index $above $gate $below $rail $model W=[format %g $w] L=[format %.6g $part]"
        set below $above
    }
    return $lines
}

# gm/ID sweep of every geometry, all on one gate and drain
proc ::avert::characterise::fet_sweep_deck {job definition} {
    variable sweep
    set spec [dict get $job spec]
    set vdd [dict get $definition vdd]
    set lines [list "* avert characterise: [dict get $job device] gm/ID sweep at [dict get $definition name]" \
                   [string trimright [header $definition 0]]]
    lappend lines "VDD vdd 0 $vdd" "VD d 0 [expr {$vdd / 2.0}]" "VG g 0 0"
    set rail [expr {[dict get $spec polarity] eq "n" ? 0 : "vdd"}]
    set saves {}
    set lets {}
    set vectors {}
    set index 0
    foreach w [dict get $job widths] {
        foreach l [dict get $job lengths] {
            incr index
            lappend lines {*}[stack_lines $job g$index d g $rail $w $l]
            lassign [stack $l [dict get $spec lbin]] count
            for {set part 1} {$part <= $count} {incr part} {
                foreach parameter {id gm gds gmbs} {
                    set vector "@m.xg${index}s$part.m[dict get $spec model]\[$parameter\]"
                    lappend saves $vector
                    lappend lets "let g${index}s${part}_$parameter = $vector"
                    lappend vectors g${index}s${part}_$parameter
                }
            }
        }
    }
    dict with sweep {
        if {[dict get $spec polarity] eq "n"} {
            set range "$start $stop $step"
        } else {
            set range "[expr {$vdd - $start}] [expr {$vdd - $stop}] -$step"
        }
    }
    lappend lines .control "save [join $saves]" "dc vg $range" {*}$lets \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "wrdata sweep.txt [join $vectors]" .endc .end
    return "[join $lines \n]\n"
}

# Mirror pairs of one geometry and current, each output held at VDD/2
proc ::avert::characterise::fet_mismatch_deck {job definition w l current pairs seed} {
    set spec [dict get $job spec]
    set vdd [dict get $definition vdd]
    set lines [list "* avert characterise: [dict get $job device] mismatch at [dict get $definition name], w $w l $l, [format %g $current] A" \
                   [string trimright [header $definition 1]] ".option seed=$seed"]
    lappend lines "VDD vdd 0 $vdd" "VD d 0 [expr {$vdd / 2.0}]"
    set names {}
    for {set index 0} {$index < $pairs} {incr index} {
        if {[dict get $spec polarity] eq "n"} {
            lappend lines "IR$index vdd g$index [format %.6g $current]"
            lappend lines {*}[stack_lines $job r$index g$index g$index 0 $w $l]
            lappend lines "VO$index d o$index 0"
            lappend lines {*}[stack_lines $job o$index o$index g$index 0 $w $l]
        } else {
            lappend lines "IR$index g$index 0 [format %.6g $current]"
            lappend lines {*}[stack_lines $job r$index g$index g$index vdd $w $l]
            lappend lines "VO$index o$index d 0"
            lappend lines {*}[stack_lines $job o$index o$index g$index vdd $w $l]
        }
        lappend names i(vo$index)
    }
    lappend lines .control op "print [join $names]" .endc .end
    return "[join $lines \n]\n"
}

# Every geometry's resistance at the supply, 50 mV across
proc ::avert::characterise::res_value_deck {job definition} {
    variable drop
    set vdd [dict get $definition vdd]
    set lines [list "* avert characterise: [dict get $job device] resistance at [dict get $definition name]" \
                   [string trimright [header $definition 0]]]
    lappend lines "VT t 0 $vdd" "VB b 0 [expr {$vdd - $drop}]"
    set names {}
    set index 0
    foreach w [dict get $job widths] {
        foreach l [dict get $job lengths] {
            incr index
            lappend lines "XR$index t m$index 0 [res_model $job $w] l=[format %g $l]" "VM$index m$index b 0"
            lappend names i(vm$index)
        }
    }
    lappend lines .control op "print [join $names]" .endc .end
    return "[join $lines \n]\n"
}

# Pairs of equal resistors at the supply, 50 mV across each
proc ::avert::characterise::res_mismatch_deck {job definition w l pairs seed} {
    variable drop
    set vdd [dict get $definition vdd]
    set lines [list "* avert characterise: [dict get $job device] mismatch at [dict get $definition name], w $w l $l" \
                   [string trimright [header $definition 1]] ".option seed=$seed"]
    lappend lines "VT t 0 $vdd" "VB b 0 [expr {$vdd - $drop}]"
    set names {}
    for {set index 0} {$index < 2 * $pairs} {incr index} {
        lappend lines "XR$index t m$index 0 [res_model $job $w] l=[format %g $l]" "VM$index m$index b 0"
        lappend names i(vm$index)
    }
    lappend lines .control op "print [join $names]" .endc .end
    return "[join $lines \n]\n"
}

# The kit's subcircuit of one resistor width
proc ::avert::characterise::res_model {job w} {
    return "[dict get $job spec model]_[string map {. p} [format %.2f $w]]"
}

# Small-signal gm and gds of a series stack from each device's own values
# Devices run from the rail up; each is {gm gds gmbs}.
proc ::avert::characterise::stack_small_signal {devices} {
    # Track the node voltage as a i + b vg, starting at the rail
    set a 0.0
    set b 0.0
    foreach device $devices {
        lassign $device gm gds gmbs
        if {$gds <= 0} {
            error "a stacked device has gds $gds"
        }
        # i = gm (vg - vs) - gmbs vs + gds (vd - vs)
        set a [expr {$a + (1.0 + ($gm + $gmbs) * $a) / $gds}]
        set b [expr {$b + (($gm + $gmbs) * $b - $gm) / $gds}]
    }
    # Top node held: vd = a i + b vg
    return [list [expr {-$b / $a}] [expr {1.0 / $a}]]
}

# gm/ID table of one corner, as rows per geometry
proc ::avert::characterise::fet_sweep_rows {job deck} {
    variable sweep
    set spec [dict get $job spec]
    set folder [dict get $deck folder]
    dict with sweep {
        set points [expr {int(round(($stop - $start) / $step)) + 1}]
    }
    set columns {}
    set index 0
    set geometries {}
    foreach w [dict get $job widths] {
        foreach l [dict get $job lengths] {
            incr index
            lassign [stack $l [dict get $spec lbin]] count
            lappend geometries [list $index $w $l $count]
            for {set part 1} {$part <= $count} {incr part} {
                foreach parameter {id gm gds gmbs} {
                    lappend columns g${index}s${part}_$parameter
                }
            }
        }
    }
    set table [::avert::ngspice::table $folder sweep.txt [concat v-sweep $columns] $points]
    set vdd [dict get [dict get $job corners] [dict get $deck corner] vdd]

    set rows [dict create]
    foreach geometry $geometries {
        lassign $geometry index w l count
        set list {}
        foreach values $table {
            set gate [lindex $values 0]
            if {[dict get $spec polarity] eq "p"} {
                set gate [expr {$vdd - $gate}]
            }
            set devices {}
            set current 0.0
            for {set part 1} {$part <= $count} {incr part} {
                set start [lsearch -exact $columns g${index}s${part}_id]
                lassign [lrange $values [expr {$start + 1}] [expr {$start + 4}]] id gm gds gmbs
                set current [expr {abs($id)}]
                lappend devices [list [expr {abs($gm)}] [expr {abs($gds)}] [expr {abs($gmbs)}]]
            }
            if {$current <= 0} {
                error "[file join $folder run.sp]: no drain current for w $w l $l at [format %.3f $gate] V"
            }
            lassign [stack_small_signal $devices] gm gds
            lappend list [list $gate $current [expr {$gm / $current}] [expr {$gds / $current}]]
        }
        dict set rows [list $w $l] $list
    }
    return $rows
}

# gm/ID at a drain current, linear in ln(ID) between sweep points
proc ::avert::characterise::gmid_at {rows current} {
    set previous ""
    foreach row $rows {
        lassign $row gate id gmid
        if {$previous ne ""} {
            lassign $previous gate0 id0 gmid0
            if {($id0 - $current) * ($id - $current) <= 0 && $id0 != $id} {
                set t [expr {log($current / $id0) / log($id / $id0)}]
                return [expr {$gmid0 + $t * ($gmid - $gmid0)}]
            }
        }
        set previous $row
    }
    error "[format %.4g $current] A lies outside the gm/ID sweep"
}

# Sample standard deviation
proc ::avert::characterise::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a standard deviation needs 2 values or more"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Text of a table: command line, header row, rows
proc ::avert::characterise::table_text {job header rows} {
    set lines [list "# written by [dict get $job command]" [join $header " "]]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    return "[join $lines \n]\n"
}

# Fit file lines shared by every device: points, residuals, covered range
# Each stat row begins with the width and the length of a measured geometry.
proc ::avert::characterise::summary {fit stats} {
    lassign [::avert::pelgrom::spread [dict get $fit residuals]] rms largest
    set widths [lsort -unique -real [lmap stat $stats {lindex $stat 0}]]
    set lengths [lsort -unique -real [lmap stat $stats {lindex $stat 1}]]
    return [list \
        [list points [dict get $fit points] count] \
        [list residual_rms [format %.3f [expr {100 * $rms}]] %] \
        [list residual_max [format %.3f [expr {100 * $largest}]] %] \
        [list w_min [format %g [lindex $widths 0]] um] \
        [list w_max [format %g [lindex $widths end]] um] \
        [list l_min [format %g [lindex $lengths 0]] um] \
        [list l_max [format %g [lindex $lengths end]] um]]
}

# Tables of one transistor corner
proc ::avert::characterise::fet_tables {job corner decks} {
    set spec [dict get $job spec]
    set device [dict get $job device]
    set gate [expr {[dict get $spec polarity] eq "n" ? "vgs_v" : "vsg_v"}]

    # gm/ID against ID/W
    set sweep_rows ""
    foreach deck $decks {
        if {[dict get $deck corner] eq $corner && [dict get $deck kind] eq "sweep"} {
            set sweep_rows [fet_sweep_rows $job $deck]
        }
    }
    set rows {}
    dict for {geometry list} $sweep_rows {
        lassign $geometry w l
        lassign [stack $l [dict get $spec lbin]] count
        foreach point $list {
            lassign $point voltage id gmid gdsid
            lappend rows [list [format %g $w] [format %g $l] $count [format %.3f $voltage] \
                              [format %.5e $id] [format %.5e [expr {$id / $w}]] \
                              [format %.4f $gmid] [format %.5e $gdsid]]
        }
    }
    set gmid_text [table_text $job [list w_um l_um stack $gate id_a idw_a_um gmid_1_v gdsid_1_v] $rows]

    # Pairs of each geometry and density
    set samples [dict create]
    foreach deck $decks {
        if {[dict get $deck corner] ne $corner || [dict get $deck kind] ne "mismatch"} {
            continue
        }
        set names {}
        for {set index 0} {$index < [dict get $deck pairs]} {incr index} {
            lappend names i(vo$index)
        }
        set current [dict get $deck current]
        set key [list [dict get $deck w] [dict get $deck l] [dict get $deck density]]
        foreach value [::avert::ngspice::values [dict get $deck folder] $names] {
            dict lappend samples $key [expr {abs($value) / $current - 1.0}]
        }
    }

    # Statistics and fit points
    set points {}
    set stats {}
    foreach key [lsort -index 0 -real [lsort -index 1 -real [lsort -index 2 -real [dict keys $samples]]]] {
        lassign $key w l density
        set values [dict get $samples $key]
        set current [expr {$density * $w / $l}]
        set gmid [gmid_at [dict get $sweep_rows [list $w $l]] $current]
        set pair [deviation $values]
        set one [expr {$pair / sqrt(2.0)}]
        lappend points [dict create w $w l $l gmid $gmid sigma $one pairs [llength $values]]
        lappend stats [list $w $l $density $current $gmid [llength $values] $pair $one]
    }
    set fit [::avert::pelgrom::fet_fit $points]

    # Mismatch table with the fit beside each point
    set rows {}
    foreach stat $stats {
        lassign $stat w l density current gmid pairs pair one
        lassign [stack $l [dict get $spec lbin]] count
        set model [::avert::pelgrom::fet_sigma $fit $w $l $gmid]
        lappend rows [list [format %g $w] [format %g $l] $count [format %.4e $current] \
                          [format %.4e [expr {$current / $w}]] [format %.3f $gmid] $pairs \
                          [format %.4f [expr {100 * $pair}]] [format %.4f [expr {100 * $one}]] \
                          [format %.4f [expr {1000 * $pair / $gmid}]] \
                          [format %.4f [expr {100 * $model}]] [format %.2f [expr {100 * ($model / $one - 1)}]]]
    }
    set mismatch_text [table_text $job [list w_um l_um stack id_a idw_a_um gmid_1_v pairs \
        sigma_di_pair_pct sigma_i_one_pct sigma_dvgs_pair_mv fit_i_one_pct residual_pct] $rows]

    # Fit file
    set lengths [lsort -unique -real [lmap stat $stats {lindex $stat 1}]]
    set lines [concat [list \
        [list a0 [format %.5g [expr {1000 * [dict get $fit a0]}]] mV*um] \
        [list a1 [format %.5g [expr {1000 * [dict get $fit a1]}]] mV*um^2] \
        [list ab [format %.5g [expr {100 * [dict get $fit ab]}]] %*um]] \
        [summary $fit $stats] [list [list lbin [format %g [dict get $spec lbin]] um]]]
    set low ""
    set high ""
    foreach l $lengths {
        set currents [lmap stat $stats {
            if {[lindex $stat 1] != $l} continue
            expr {[lindex $stat 3] / [lindex $stat 0]}
        }]
        set currents [lsort -real $currents]
        lappend lines [list idw_min_l[tag $l] [format %.4e [lindex $currents 0]] A/um] \
            [list idw_max_l[tag $l] [format %.4e [lindex $currents end]] A/um]
        foreach value $currents {
            if {$low eq "" || $value < $low} {set low $value}
            if {$high eq "" || $value > $high} {set high $value}
        }
    }
    lappend lines [list idw_min [format %.4e $low] A/um] [list idw_max [format %.4e $high] A/um]
    set fit_text [table_text $job {name value unit} $lines]

    return [list gmid_$corner.txt $gmid_text mismatch_$corner.txt $mismatch_text fit_$corner.txt $fit_text]
}

# Tables of one resistor corner
proc ::avert::characterise::res_tables {job corner decks} {
    variable drop
    set device [dict get $job device]

    # Resistance against length
    set values {}
    foreach deck $decks {
        if {[dict get $deck corner] eq $corner && [dict get $deck kind] eq "resistance"} {
            set names {}
            set index 0
            foreach w [dict get $job widths] {
                foreach l [dict get $job lengths] {
                    lappend names i(vm[incr index])
                }
            }
            set values [::avert::ngspice::values [dict get $deck folder] $names]
        }
    }
    set rows {}
    set index 0
    set lines {}
    foreach w [dict get $job widths] {
        set points {}
        foreach l [dict get $job lengths] {
            set current [lindex $values $index]
            incr index
            if {$current == 0} {
                error "no current through w $w l $l at $corner"
            }
            set resistance [expr {$drop / abs($current)}]
            lappend points [list $l $resistance]
            lappend rows [list [format %g $w] [format %g $l] [format %.6e $resistance]]
        }
        if {[llength $points] >= 2} {
            lassign [::avert::pelgrom::line $points] slope offset
            lappend lines [list sheet_w[tag $w] [format %.6g [expr {$slope * $w}]] ohm/sq] \
                [list end_w[tag $w] [format %.6g $offset] ohm]
        }
    }
    set value_text [table_text $job {w_um l_um r_ohm} $rows]

    # Pairs of equal resistors
    set samples [dict create]
    foreach deck $decks {
        if {[dict get $deck corner] ne $corner || [dict get $deck kind] ne "mismatch"} {
            continue
        }
        set names {}
        for {set index 0} {$index < 2 * [dict get $deck pairs]} {incr index} {
            lappend names i(vm$index)
        }
        set currents [::avert::ngspice::values [dict get $deck folder] $names]
        set key [list [dict get $deck w] [dict get $deck l]]
        foreach {first second} $currents {
            # R is drop/I, so dR/R of the pair follows from the currents
            set ra [expr {$drop / abs($first)}]
            set rb [expr {$drop / abs($second)}]
            dict lappend samples $key [expr {2.0 * ($ra - $rb) / ($ra + $rb)}]
        }
    }
    set points {}
    set stats {}
    foreach key [lsort -index 0 -real [lsort -index 1 -real [dict keys $samples]]] {
        lassign $key w l
        set list [dict get $samples $key]
        set pair [deviation $list]
        set one [expr {$pair / sqrt(2.0)}]
        lappend points [dict create w $w l $l sigma $one pairs [llength $list]]
        lappend stats [list $w $l [llength $list] $pair $one]
    }
    set fit [::avert::pelgrom::res_fit $points]
    set rows {}
    foreach stat $stats {
        lassign $stat w l pairs pair one
        set model [::avert::pelgrom::res_sigma $fit $w $l]
        lappend rows [list [format %g $w] [format %g $l] $pairs [format %.4f [expr {100 * $pair}]] \
                          [format %.4f [expr {100 * $one}]] [format %.4f [expr {100 * $model}]] \
                          [format %.2f [expr {100 * ($model / $one - 1)}]]]
    }
    set mismatch_text [table_text $job {w_um l_um pairs sigma_dr_pair_pct sigma_r_one_pct fit_r_one_pct residual_pct} $rows]

    set lines [concat [list [list ar [format %.5g [expr {100 * [dict get $fit ar]}]] %*um]] \
                   [summary $fit $stats] $lines]
    set fit_text [table_text $job {name value unit} $lines]
    return [list resistance_$corner.txt $value_text mismatch_$corner.txt $mismatch_text fit_$corner.txt $fit_text]
}

# Write every table of a device, all or nothing
proc ::avert::characterise::write {folder files} {
    set paths {}
    foreach {name text} $files {
        lappend paths [file join $folder $name] $text
    }
    return [::avert::files::write_all $paths]
}

# Direct Monte Carlo of one transistor geometry at one current
# Returns the pair count, the single-device sigma of I/I and gm/ID there.
proc ::avert::characterise::direct {device definition w l current pairs seed jobs work} {
    variable devices
    variable deck_devices
    set spec [dict get $devices $device]
    if {[dict get $spec kind] ne "fet"} {
        error "direct Monte Carlo is for transistors, not $device"
    }
    set job [dict create device $device spec $spec widths [list $w] lengths [list $l] \
                 corners [dict create [dict get $definition name] $definition]]
    lassign [stack $l [dict get $spec lbin]] count

    # Sweep for gm/ID, then pairs in decks of about deck_devices
    file delete -force -- $work
    set sweep [dict create kind sweep corner [dict get $definition name] folder [file join $work sweep]]
    ::avert::ngspice::prepare [dict get $sweep folder] [fet_sweep_deck $job $definition]
    set folders [list [dict get $sweep folder]]
    set decks {}
    set number 0
    foreach {chunk size} [chunks $pairs [expr {max(1, $deck_devices / (2 * $count))}]] {
        incr number
        set folder [file join $work pairs_$chunk]
        ::avert::ngspice::prepare $folder \
            [fet_mismatch_deck $job $definition $w $l $current $size [expr {$seed * 10000 + $number}]]
        lappend decks [list $folder $size]
        lappend folders $folder
    }
    set results [::avert::ngspice::run_all $folders $jobs ::avert::characterise::quiet]
    dict for {folder result} $results {
        if {[dict get $result status] ne "ok"} {
            error "[dict get $result message] (see [file join $folder run.log])"
        }
    }

    set values {}
    foreach deck $decks {
        lassign $deck folder size
        set names {}
        for {set index 0} {$index < $size} {incr index} {
            lappend names i(vo$index)
        }
        foreach value [::avert::ngspice::values $folder $names] {
            lappend values [expr {abs($value) / $current - 1.0}]
        }
    }
    set rows [dict get [fet_sweep_rows $job $sweep] [list $w $l]]
    set cpu 0.0
    dict for {folder result} $results {
        set cpu [expr {$cpu + [dict get $result cpu]}]
    }
    return [dict create pairs [llength $values] sigma [expr {[deviation $values] / sqrt(2.0)}] \
                gmid [gmid_at $rows $current] cpu $cpu]
}

# Progress callback that prints nothing
proc ::avert::characterise::quiet {args} {}
