# Characterisation plots
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require avert::pelgrom
package require avert::tables

namespace eval ::avert::plots {
    variable corners {tt ss ff ss_hot}
    variable fets {nfet_01v8 vgs_v pfet_01v8 vsg_v}
    variable resistors {res_xhigh_po}
    variable terminal {set terminal svg size 900,600 noenhanced font "sans,12" background "white"}
    variable samples 40
}

proc ::avert::plots::main {arguments} {
    variable corners
    variable fets
    variable resistors
    if {[llength $arguments] != 2} {
        error "usage: tclsh lib/avert/plots.tcl DATA_DIR OUT_DIR"
    }
    lassign $arguments data out

    # Check the inputs before drawing anything
    if {![file isdirectory $data]} {
        error "data folder $data does not exist"
    }
    set figures {}
    foreach {device gate} $fets {
        foreach corner $corners {
            set folder [file join $data $device]
            lappend figures [gmid_figure $device $corner \
                [table [file join $folder gmid_$corner.txt] \
                    [list w_um l_um stack $gate id_a idw_a_um gmid_1_v gdsid_1_v] {w_um l_um idw_a_um}]]
            lappend figures [fet_pelgrom_figure $device $corner \
                [table [file join $folder mismatch_$corner.txt] \
                    {w_um l_um stack id_a idw_a_um gmid_1_v pairs sigma_di_pair_pct
                        sigma_i_one_pct sigma_dvgs_pair_mv fit_i_one_pct residual_pct} \
                    {w_um l_um gmid_1_v sigma_i_one_pct}] \
                [fit [file join $folder fit_$corner.txt] {a0 a1}]]
        }
    }
    foreach device $resistors {
        foreach corner $corners {
            set folder [file join $data $device]
            lappend figures [res_pelgrom_figure $device $corner \
                [table [file join $folder mismatch_$corner.txt] \
                    {w_um l_um pairs sigma_dr_pair_pct sigma_r_one_pct fit_r_one_pct residual_pct} \
                    {w_um l_um sigma_r_one_pct}] \
                [fit [file join $folder fit_$corner.txt] {ar}]]
        }
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on the PATH (Debian package gnuplot-nox)"
    }

    # Draw every figure from inside the output folder
    file mkdir $out
    set start [pwd]
    cd $out
    try {
        foreach figure $figures {
            lassign $figure name script data count
            draw $out $name $script $data
            puts "plots: wrote [file join $out $name.svg] ($count)"
            flush stdout
        }
    } finally {
        cd $start
    }
}

# Non-blank lines that are not comments, as a list of line number and words
proc ::avert::plots::lines {path} {
    set result {}
    foreach {number line} [::avert::tables::lines $path] {
        lappend result $number [regexp -all -inline {\S+} $line]
    }
    return $result
}

# Plain decimal numbers only, so that NaN, Inf and hex are refused
proc ::avert::plots::number {value} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                  && abs(double($value)) < Inf}]
}

# Read a numeric table into a list of row dicts
proc ::avert::plots::table {path columns positive} {
    set numbered [lines $path]
    set columns [join $columns]
    if {[join [lindex $numbered 1]] ne $columns} {
        error "$path has no header row '$columns'"
    }
    set rows {}
    foreach {number words} [lrange $numbered 2 end] {
        if {[llength $words] != [llength $columns]} {
            error "$path:$number: [llength $words] values for [llength $columns] columns"
        }
        set row [dict create]
        foreach column $columns value $words {
            if {![number $value]} {
                error "$path:$number: $column '$value' is not a number"
            }
            if {$column in $positive && $value <= 0} {
                error "$path:$number: $column '$value' is not positive"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path has no rows"
    }
    return $rows
}

# Read a fit table into a dict of name and value
proc ::avert::plots::fit {path names} {
    set numbered [lines $path]
    if {[join [lindex $numbered 1]] ne "name value unit"} {
        error "$path has no header row 'name value unit'"
    }
    set fit [dict create]
    foreach {number words} [lrange $numbered 2 end] {
        if {[llength $words] != 3} {
            error "$path:$number: [llength $words] values for 3 columns"
        }
        lassign $words name value
        if {![number $value]} {
            error "$path:$number: $name '$value' is not a number"
        }
        dict set fit $name $value
    }
    foreach name $names {
        if {![dict exists $fit $name]} {
            error "$path has no $name"
        }
    }
    return $fit
}

# Sorted distinct values of one column
proc ::avert::plots::distinct {rows column} {
    return [lsort -real -unique [lmap row $rows {dict get $row $column}]]
}

# Rows of one width
proc ::avert::plots::of_width {rows w} {
    return [lmap row $rows {
        if {[dict get $row w_um] != $w} continue
        set row
    }]
}

proc ::avert::plots::x_pelgrom {row} {
    return [format %.6g [expr {1.0 / sqrt([dict get $row w_um] * [dict get $row l_um])}]]
}

# Preamble shared by every figure
proc ::avert::plots::preamble {name title xlabel ylabel} {
    variable terminal
    return [join [list $terminal "set output \"$name.svg\"" "set title \"$title\"" \
        "set xlabel \"$xlabel\"" "set ylabel \"$ylabel\"" "set grid" \
        "set key outside right top"] \n]
}

# gm/ID against I_D/W, coloured by length and dashed by width
proc ::avert::plots::gmid_figure {device corner rows} {
    set name gmid_${device}_$corner
    set lengths [distinct $rows l_um]
    set widths [distinct $rows w_um]
    set data ""
    set clauses {}
    set block 0
    foreach l $lengths {
        foreach w $widths {
            set curve [lmap row $rows {
                if {[dict get $row l_um] != $l || [dict get $row w_um] != $w} continue
                set row
            }]
            if {![llength $curve]} continue
            set stack [dict get [lindex $curve 0] stack]
            append data "# w_um $w l_um $l stack $stack\n# idw_a_um gmid_1_v\n"
            foreach row $curve {
                append data "[dict get $row idw_a_um] [dict get $row gmid_1_v]\n"
            }
            append data \n\n
            set title "L $l W $w"
            if {$stack > 1} {
                append title " ($stack in series)"
            }
            lappend clauses [format {"%s.dat" index %d using 1:2 with lines linewidth 1.5 linecolor %d dashtype %d title "%s"} \
                $name $block [expr {[lsearch -exact $lengths $l] + 1}] \
                [expr {[lsearch -exact $widths $w] + 1}] $title]
            incr block
        }
    }
    set script [preamble $name "$device $corner: gm/ID against I_D/W" "I_D/W (A/um)" "gm/ID (1/V)"]
    append script "\nset logscale x\nset format x \"%.0e\"\n"
    append script "plot [join $clauses ", \\\n     "]\n"
    return [list $name $script $data "$block curves"]
}

# Measured points coloured by width, and fitted curves sampled from the model
proc ::avert::plots::pelgrom_figure {name title ylabel rows measure fits} {
    variable samples
    set widths [distinct $rows w_um]
    set right [tcl::mathfunc::max {*}[lmap row $rows {x_pelgrom $row}]]
    set data ""
    set clauses {}
    set block 0
    foreach w $widths {
        append data "# measured w_um $w\n# inv_sqrt_wl_1_um sigma\n"
        foreach row [of_width $rows $w] {
            append data "[x_pelgrom $row] [{*}$measure $row]\n"
        }
        append data \n\n
        lappend clauses [format {"%s.dat" index %d using 1:2 with points pointtype 7 pointsize 0.8 linecolor %d title "W %s measured"} \
            $name $block [expr {[lsearch -exact $widths $w] + 1}] $w]
        incr block
    }

    # Sample each fitted curve out past the rightmost point
    foreach {label colour model} $fits {
        append data "# $label\n# inv_sqrt_wl_1_um sigma\n"
        for {set step 1} {$step <= $samples} {incr step} {
            set x [expr {1.1 * $right * $step / $samples}]
            append data [format "%.6g %.6g\n" $x [{*}$model $x]]
        }
        append data \n\n
        lappend clauses [format {"%s.dat" index %d using 1:2 with lines linewidth 1.5 linecolor %s title "%s"} \
            $name $block $colour $label]
        incr block
    }

    set script [preamble $name $title "1/sqrt(W*L) (1/um)" $ylabel]
    append script "\nset xrange \[0:*\]\nset yrange \[0:*\]\n"
    append script "plot [join $clauses ", \\\n     "]\n"
    return [list $name $script $data "[llength $rows] points, [expr {[llength $fits] / 3}] fitted"]
}

# Transistor sigma(V_T) in mV, one fitted curve for each width
proc ::avert::plots::fet_pelgrom_figure {device corner rows fit} {
    set measure [list apply {{row} {
        format %.6g [expr {[dict get $row sigma_i_one_pct] / 100.0 / [dict get $row gmid_1_v] * 1000.0}]
    }}]
    set widths [distinct $rows w_um]
    set fits {}
    foreach w $widths {
        lappend fits "W $w fit" [expr {[lsearch -exact $widths $w] + 1}] [list apply {{fit w x} {
            ::avert::pelgrom::fet_vt $fit $w [expr {1.0 / ($w * $x * $x)}]
        }} $fit $w]
    }
    return [pelgrom_figure pelgrom_${device}_$corner "$device $corner: single-device sigma(V_T)" \
        "sigma(V_T) (mV)" $rows $measure $fits]
}

# Resistor sigma(R/R) in percent, one fitted line for every width
proc ::avert::plots::res_pelgrom_figure {device corner rows fit} {
    set measure [list apply {{row} {dict get $row sigma_r_one_pct}}]
    set fits [list fit {rgb "black"} [list apply {{fit x} {
        ::avert::pelgrom::res_sigma $fit 1.0 [expr {1.0 / ($x * $x)}]
    }} $fit]]
    return [pelgrom_figure pelgrom_${device}_$corner "$device $corner: single-device sigma(R/R)" \
        "sigma(R/R) (%)" $rows $measure $fits]
}

# Write the script and data, then run gnuplot in the current folder
proc ::avert::plots::draw {out name script data} {
    foreach {file text} [list $name.dat $data $name.gp $script] {
        set channel [open $file w]
        puts -nonewline $channel $text
        close $channel
    }
    file delete $name.svg

    # gnuplot 6 crashes when HOME is set but empty, and runs when it is unset
    if {[info exists ::env(HOME)] && $::env(HOME) eq ""} {
        unset ::env(HOME)
    }
    if {[catch {exec gnuplot $name.gp 2>@1} log]} {
        regsub {\n?child process exited abnormally$} $log {} log
        error "gnuplot failed on [file join $out $name.gp]: $log"
    }
    if {$log ne ""} {
        puts stderr $log
    }
    if {![file isfile $name.svg] || [file size $name.svg] == 0} {
        error "gnuplot left no [file join $out $name.svg]"
    }
}

if {[catch {::avert::plots::main $argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
