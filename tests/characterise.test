# avert characterise tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require cmdline
package require avert::characterise

file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [file join $root build characterise-tests]
set cases [file join $root tests cases characterise]
set limits [file join $root signoff trim8.limits.toml]
set data [file join $root data sky130]

# Run avert and return its exit code and output
proc avert {arguments {path ""}} {
    global root
    set saved $::env(PATH)
    if {$path ne ""} {
        set ::env(PATH) $path:$saved
    }
    set code 0
    catch {exec tclsh [file join $root avert] {*}$arguments 2>@1} output options
    set ::env(PATH) $saved
    if {[dict get $options -code]} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

# A small characterise run into a fresh output folder
proc small {name arguments {path ""}} {
    global scratch limits
    set out [file join $scratch $name]
    file delete -force -- $out
    return [avert [concat characterise $arguments -corners tt -limits $limits \
                       -out $out -work [file join $scratch $name.work] -jobs 2] $path]
}

# Files left in an output folder
proc left {name} {
    global scratch
    return [glob -nocomplain -directory [file join $scratch $name] -tails * */*]
}

# Read a table into a list of dicts, or a fit file into one dict
proc table {path} {
    set channel [open $path r]
    gets $channel
    set header [regexp -all -inline {\S+} [gets $channel]]
    set rows {}
    while {[gets $channel line] >= 0} {
        set row {}
        foreach key $header value [regexp -all -inline {\S+} $line] {
            dict set row $key $value
        }
        lappend rows $row
    }
    close $channel
    return $rows
}
proc fit {path} {
    set result {}
    foreach row [table $path] {
        dict set result [dict get $row name] [dict get $row value]
    }
    return $result
}

# Kit mismatch slope and factors of nfet_01v8, read from the kit's own files
proc kit_nfet_vt {w l} {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set channel [open [file join $folder models_global.spice] r]
    set text [read $channel]
    close $channel
    regexp {sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)} $text -> slope
    set channel [open [file join $folder models_fet.spice] r]
    set text [read $channel]
    close $channel
    set start [string first ".subckt  sky130_fd_pr__nfet_01v8 " $text]
    regexp {delvto = \{swx_vth\*(\([^\}]*\))\}} [string range $text $start end] -> factors
    set expression [string map [list w $w l $l] $factors]
    return [expr "$slope / sqrt($w * $l) * $expression"]
}

# Bad input: each fails before any deck runs and writes nothing

test characterise-1.1 {an unknown device fails} -body {
    lassign [small bad {-device nodevice -L 4 -mc 4 -seed 1}] code output
    list $code $output [left bad]
} -result {1 {avert characterise: unknown device 'nodevice' (known: nfet_01v8, pfet_01v8, res_xhigh_po)} {}}

test characterise-1.2 {a length below the kit's least fails} -body {
    lassign [small bad {-device nfet_01v8 -L {0.1 4} -mc 4 -seed 1}] code output
    list $code $output [left bad]
} -result {1 {avert characterise: L 0.1 is below the kit's least 0.15} {}}

test characterise-1.3 {a non-numeric length fails} -body {
    lassign [small bad {-device nfet_01v8 -L {4 four} -mc 4 -seed 1}] code output
    list $code $output
} -result {1 {avert characterise: L 'four' is not a number}}

test characterise-1.4 {a negative length fails} -body {
    lassign [small bad {-device nfet_01v8 -L -4 -mc 4 -seed 1}] code output
    list $code $output
} -result {1 {avert characterise: L -4 is not positive}}

test characterise-1.5 {a negative width fails} -body {
    lassign [small bad {-device nfet_01v8 -L 4 -W {1 -2} -mc 4 -seed 1}] code output
    list $code $output
} -result {1 {avert characterise: W -2 is not positive}}

test characterise-1.6 {a non-numeric width fails} -body {
    lassign [small bad {-device pfet_01v8 -L 4 -W 1u -mc 4 -seed 1}] code output
    list $code $output
} -result {1 {avert characterise: W '1u' is not a number}}

test characterise-1.7 {a resistor width the kit does not draw fails} -body {
    lassign [small bad {-device res_xhigh_po -L 10 -W 0.5 -mc 4 -seed 1}] code output
    list $code $output
} -result {1 {avert characterise: W 0.5 is not a width of res_xhigh_po (the kit's widths: 0.35, 0.69, 1.41, 2.85, 5.73)}}

test characterise-1.8 {-mc below 2 fails} -body {
    lassign [small bad {-device nfet_01v8 -L 4 -mc 1 -seed 1}] code output
    list $code $output
} -result {1 {avert characterise: -mc '1' is not a whole number of 2 or more}}

test characterise-1.9 {an unknown corner fails} -body {
    global limits
    lassign [avert [list characterise -device nfet_01v8 -L 4 -mc 4 -seed 1 -corners {tt hot} \
                        -limits $limits -out [file join $scratch bad]]] code output
    list $code $output [left bad]
} -result {1 {avert characterise: unknown corner 'hot' (known in */signoff/trim8.limits.toml: tt, ss, ff, ss_hot)} {}} -match glob

test characterise-1.10 {a missing PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        small bad {-device nfet_01v8 -L 4 -mc 4 -seed 1}
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {1 {avert characterise: PDK_ROOT is not set}}

test characterise-1.11 {a length that splits off the drawing grid fails} -body {
    lassign [small bad {-device nfet_01v8 -L 50 -mc 4 -seed 1}] code output
    list $code $output
} -result {1 {avert characterise: L 50 as 3 devices of 16.6667 um is off the 0.005 um grid}}

test characterise-1.12 {a missing -seed fails} -body {
    lassign [small bad {-device nfet_01v8 -L 4 -mc 4}] code output
    list $code $output
} -result {1 {avert characterise: -seed is required}}

test characterise-1.13 {one current density fails} -body {
    lassign [small bad {-device nfet_01v8 -L 4 -mc 4 -seed 1 -density 1e-7}] code output
    list $code $output
} -result {1 {avert characterise: -density needs at least two current densities (A a square), one weak and one strong}}

# Failing ngspice runs leave no table

test characterise-2.1 {an ngspice that fails writes no table} -body {
    global cases
    lassign [small failed {-device nfet_01v8 -W {1 5} -L {2 5} -mc 4 -seed 1} [file join $cases failing]] code output
    list $code [string match "*nothing written: 9 of 9 decks failed*ngspice failed: stand-in ngspice: failing on purpose*" $output] [left failed]
} -result {1 1 {}}

test characterise-2.2 {an ngspice that prints no value writes no table} -body {
    global cases
    lassign [small silent {-device res_xhigh_po -W {0.69 1.41} -L {10 40} -mc 4 -seed 1} [file join $cases silent]] code output
    list $code [string match "*nothing written: *printed no value for i(vm1)*" $output] [left silent]
} -result {1 1 {}}

test characterise-2.3 {a broken deck fails with its log named} -body {
    global cases scratch
    set folder [file join $scratch broken]
    set channel [open [file join $cases broken.sp] r]
    avert::ngspice::prepare $folder [read $channel]
    close $channel
    avert::ngspice::run_all [list $folder] 1 avert::characterise::quiet
    avert::ngspice::values $folder {i(vd)}
} -returnCodes error -match glob -result {*/broken/run.sp printed no value for i(vd) (see */broken/run.log)}

test characterise-2.4 {a deck that prints no value fails} -body {
    global cases scratch
    set folder [file join $scratch novalue]
    set channel [open [file join $cases novalue.sp] r]
    avert::ngspice::prepare $folder [read $channel]
    close $channel
    avert::ngspice::run_all [list $folder] 1 avert::characterise::quiet
    avert::ngspice::values $folder {i(vd)}
} -returnCodes error -match glob -result {*/novalue/run.sp printed no value for i(vd) *}

test characterise-2.5 {a value that is not a number fails} -body {
    global cases scratch
    set folder [file join $scratch nan]
    set channel [open [file join $cases notanumber.sp] r]
    avert::ngspice::prepare $folder [read $channel]
    close $channel
    avert::ngspice::run_all [list $folder] 1 avert::characterise::quiet
    avert::ngspice::values $folder {ratio}
} -returnCodes error -match glob -result {*/nan/run.sp printed 'nan' for ratio, not a number}

test characterise-2.6 {a table with a short row fails} -body {
    global scratch
    set folder [file join $scratch short]
    file mkdir $folder
    set channel [open [file join $folder sweep.txt] w]
    puts $channel "v-sweep a b\n0.1 1 2\n0.2 3"
    close $channel
    avert::ngspice::table $folder sweep.txt {a b} 2
} -returnCodes error -match glob -result {*/short/sweep.txt: a row has 2 values for 3 columns}

# Order of the lists

test characterise-3.1 {geometry lists in reverse order give the same tables} -body {
    lassign [small forward {-device nfet_01v8 -W {0.42 1} -L {5 15} -mc 6 -seed 3}] code1
    lassign [small backward {-device nfet_01v8 -W {1 0.42} -L {15 5} -mc 6 -seed 3}] code2
    set same {}
    foreach name {gmid_tt.txt mismatch_tt.txt fit_tt.txt} {
        set texts {}
        foreach run {forward backward} {
            set channel [open [file join $scratch $run nfet_01v8 $name] r]
            gets $channel
            lappend texts [read $channel]
            close $channel
        }
        lappend same [expr {[lindex $texts 0] eq [lindex $texts 1]}]
    }
    list $code1 $code2 $same
} -result {0 0 {1 1 1}}

# Figures of the committed tables

test characterise-4.1 {gm/ID from the operating point matches the swept ID's slope} -body {
    global data
    set results {}
    foreach {device gate geometry bias} {nfet_01v8 vgs_v {0.42 45} 0.500 nfet_01v8 vgs_v {1 15} 0.700
                                         pfet_01v8 vsg_v {1 15} 0.800} {
        set rows [lmap row [table [file join $data $device gmid_tt.txt]] {
            if {[dict get $row w_um] != [lindex $geometry 0] || [dict get $row l_um] != [lindex $geometry 1]} continue
            set row
        }]
        set index [lsearch -exact [lmap row $rows {dict get $row $gate}] $bias]
        lassign [lrange $rows [expr {$index - 1}] [expr {$index + 1}]] below here above
        set slope [expr {log([dict get $above id_a] / [dict get $below id_a]) \
                             / ([dict get $above $gate] - [dict get $below $gate])}]
        lappend results [expr {abs($slope / [dict get $here gmid_1_v] - 1) < 0.02}]
    }
    set results
} -result {1 1 1}

test characterise-4.2 {fitted sigma(V_T) at a strong-inversion point against the kit's slope} -body {
    # The fit's statistical error is near 2 % and the length and area terms
    # it leaves out are under 4 % here, so 15 % holds while a pair sigma
    # read as a single-device sigma (a factor of 1.41 either way) fails.
    global data
    set fit [fit [file join $data nfet_01v8 fit_tt.txt]]
    set w 1
    set l 15
    set fitted [expr {([dict get $fit a0] + [dict get $fit a1] / $w) / sqrt($w * $l) / 1000.0}]
    set hand [kit_nfet_vt $w $l]
    list [expr {abs($fitted / $hand - 1) < 0.15}] \
        [expr {abs($fitted * sqrt(2) / $hand - 1) < 0.15}] \
        [expr {abs($fitted / sqrt(2) / $hand - 1) < 0.15}]
} -result {1 0 0}

test characterise-4.3 {the fitted model against a direct Monte Carlo of 400 pairs outside the fit set} -body {
    global data limits scratch
    set definition [dict get [avert::corners::read $limits] tt]
    set direct [avert::characterise::direct nfet_01v8 $definition 0.7 30 20e-9 400 31 2 \
                    [file join $scratch direct]]
    set fit [fit [file join $data nfet_01v8 fit_tt.txt]]
    set model [dict create a0 [expr {[dict get $fit a0] / 1000.0}] \
                   a1 [expr {[dict get $fit a1] / 1000.0}] ab [expr {[dict get $fit ab] / 100.0}]]
    set predicted [avert::pelgrom::fet_sigma $model 0.7 30 [dict get $direct gmid]]
    puts [format "direct %.4f %%, fit %.4f %% (%d pairs)" [expr {100 * [dict get $direct sigma]}] \
              [expr {100 * $predicted}] [dict get $direct pairs]]
    expr {abs($predicted / [dict get $direct sigma] - 1) < 0.10}
} -result 1

test characterise-4.4 {a resistance against a lone resistor driven by a current} -body {
    global data limits scratch
    set row [lsearch -inline [lmap row [table [file join $data res_xhigh_po resistance_tt.txt]] {
        list [dict get $row w_um] [dict get $row l_um] [dict get $row r_ohm]
    }] {0.69 40 *}]
    lassign $row w l tabled
    set definition [dict get [avert::corners::read $limits] tt]
    set current [expr {0.05 / $tabled}]
    set folder [file join $scratch lone]
    avert::ngspice::prepare $folder [join [list "* lone resistor" \
        [avert::characterise::header $definition 0] \
        "VT t 0 1.8" "IB n 0 $current" "XR t n 0 sky130_fd_pr__res_xhigh_po_0p69 l=$l" \
        .control op "let r = (1.8 - v(n)) / $current" "print r" .endc .end] \n]
    avert::ngspice::run_all [list $folder] 1 avert::characterise::quiet
    set lone [avert::ngspice::values $folder r]
    list $w [expr {abs($lone / $tabled - 1) < 1e-4}]
} -result {0.69 1}

test characterise-4.5 {fitted sigma(R/R) against the kit's slope} -body {
    # The heads add under 0.1 % of R at 40 um, so the body slope alone is the
    # hand value; 10 % covers the fit's error and fails a factor of 1.41.
    global data
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set channel [open [file join $folder models_global.spice] r]
    regexp {sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*(\S+)} [read $channel] -> slope
    close $channel
    set fit [fit [file join $data res_xhigh_po fit_tt.txt]]
    set w 0.69
    set l 40
    set fitted [expr {[dict get $fit ar] / 100.0 / sqrt($w * $l)}]
    set hand [expr {$slope / sqrt($w * $l)}]
    list [expr {abs($fitted / $hand - 1) < 0.10}] \
        [expr {abs($fitted * sqrt(2) / $hand - 1) < 0.10}] \
        [expr {abs($fitted / sqrt(2) / $hand - 1) < 0.10}]
} -result {1 0 0}

test characterise-4.6 {sheet and end resistance against the kit's body and head equations} -body {
    # At tt the kit's res_xhigh_po is rs l_eff/w_eff in the body plus two
    # heads of 188.2/(w_eff + 1.41), with l_eff = l - 0.0592 and
    # w_eff = w - 0.056 (sw_polycd is 0 at tt). Reading one head for two
    # puts the end 92 ohm off.
    global data
    set fit [fit [file join $data res_xhigh_po fit_tt.txt]]
    set w 0.69
    set weff [expr {$w - 0.056}]
    set sheet [expr {2000.0 * $w / $weff}]
    set end [expr {2 * 188.2 / ($weff + 1.41) - 2000.0 * 0.0592 / $weff}]
    list [expr {abs([dict get $fit sheet_w0p69] / $sheet - 1) < 0.005}] \
        [expr {abs([dict get $fit end_w0p69] - $end) < 2.0}]
} -result {1 1}

# Limits of the options, checked without running a deck

test characterise-5.1 {each limit holds and the value just past it fails} -body {
    global limits scratch
    set results {}
    foreach {arguments} [list {-L 0.15 -mc 2 -seed 200000} {-L 0.149 -mc 2 -seed 1} \
                             {-L 1 -mc 1 -seed 1} {-L 1 -mc 2 -seed 200001} \
                             {-L 1 -mc 2 -seed -1} {-L {1 2} -W {0.42 1} -mc 2 -seed 1} \
                             {-L {1 2} -W {0.415 1} -mc 2 -seed 1} {-L 20 -mc 2 -seed 1} \
                             {-L 20.005 -mc 2 -seed 1}] {
        set out [file join $scratch limits]
        if {[catch {avert::characterise::options [concat -device nfet_01v8 $arguments -limits $limits -out $out]} job]} {
            lappend results $job
        } else {
            lappend results ok
        }
    }
    set results
} -result {ok {L 0.149 is below the kit's least 0.15} {-mc '1' is not a whole number of 2 or more} {-seed '200001' is not a whole number from 0 to 200000} {-seed '-1' is not a whole number from 0 to 200000} ok {W 0.415 is below the kit's least 0.42} ok {L 20.005 as 2 devices of 10.0025 um is off the 0.005 um grid}}

test characterise-5.2 {an area window that leaves fewer than three geometries fails} -body {
    global limits
    avert::characterise::options [list -device nfet_01v8 -W {1 5} -L {1 2} -area {4 10} \
                                      -mc 2 -seed 1 -limits $limits]
} -returnCodes error -result {the W and L lists give only 2 geometries within -area 4 10, a fit needs 3}

test characterise-5.3 {a resistor length below the kit's least fails} -body {
    global limits
    avert::characterise::options [list -device res_xhigh_po -L {0.495 10} -mc 2 -seed 1 -limits $limits]
} -returnCodes error -result {L 0.495 is below the kit's least 0.5}

# Kit model at ss: a diode-connected stack of two nfet_01v8 parts

# Solve one stack at ss and return the gate voltage
proc ss_stack {name part} {
    global limits scratch
    set definition [dict get [avert::corners::read $limits] ss]
    set folder [file join $scratch $name]
    avert::ngspice::prepare $folder [join [list "* stack of two 0.42/$part um parts at ss" \
        [avert::characterise::header $definition 0] \
        "VDD vdd 0 1.8" "IR vdd g 10n" \
        "X1 n1 g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=$part" \
        "X2 g g n1 0 sky130_fd_pr__nfet_01v8 W=0.42 L=$part" \
        .control op "print v(g)" .endc .end] \n]
    avert::ngspice::run_all [list $folder] 1 avert::characterise::quiet
    return [avert::ngspice::values $folder v(g)]
}

test characterise-6.1 {a stack of 15 um parts solves at ss} -body {
    set gate [ss_stack stack15 15]
    expr {$gate > 0.4 && $gate < 0.9}
} -result 1

test characterise-6.2 {a stack of 20 um parts solves at ss} -body {
    # The kit's ss bin for W 0.42 and L near 20 um turns gds negative below
    # V_DS of about 0.1 V, so this operating point fails (listed in misses).
    set gate [ss_stack stack20 20]
    expr {$gate > 0.4 && $gate < 0.9}
} -result 1

# Refusals before any deck runs, and the tables of other command lines

# Names in the scratch folder that begin with a run's name
proc leftovers {name} {
    global scratch
    return [lsort [glob -nocomplain -directory $scratch -tails $name $name.*]]
}

# Clear a run's folders
proc clear {name} {
    global scratch
    foreach path [leftovers $name] {
        file delete -force -- [file join $scratch $path]
    }
}

# Texts of every table under a folder, by name
proc texts {folder} {
    set result {}
    foreach path [lsort [glob -nocomplain -directory $folder */*.txt]] {
        set channel [open $path r]
        lappend result [file tail $path] [read $channel]
        close $channel
    }
    return $result
}

# First line of a table
proc first_line {path} {
    set channel [open $path r]
    gets $channel line
    close $channel
    return $line
}

test characterise-7.1 {one width fails before any deck runs and leaves nothing} -body {
    set results {}
    foreach arguments {{-device res_xhigh_po -W 0.69 -L {10 40 160} -mc 4 -seed 1}
                       {-device nfet_01v8 -W 1 -L {1 2 5} -mc 4 -seed 1}} {
        clear onewidth
        lassign [small onewidth $arguments] code output
        lappend results $code $output [leftovers onewidth]
    }
    set results
} -result {1 {avert characterise: the geometries of the W and L lists have only one width, a fit needs 2 to find its width term} {} 1 {avert characterise: the geometries of the W and L lists have only one width, a fit needs 2 to find its width term} {}}

test characterise-7.2 {two widths in three geometries pass, two geometries or one width inside -area fail} -body {
    global limits scratch
    set results {}
    foreach arguments {{-W {1 5} -L {1 2} -area {1 5}} {-W {1 5} -L {1 2} -area {1 2}}
                       {-W {1 5} -L {1 2 3} -area {1 3}} {-W {0.69 1.41} -L 10}} {
        set device [expr {[lindex $arguments 1] eq "{0.69 1.41}" || [lindex $arguments 1] eq "0.69 1.41" ? "res_xhigh_po" : "nfet_01v8"}]
        if {[catch {avert::characterise::options [concat -device $device $arguments -mc 2 -seed 1 \
                                                      -limits $limits -out [file join $scratch limits]]} message]} {
            lappend results $message
        } else {
            lappend results ok
        }
    }
    set results
} -result {ok {the W and L lists give only 2 geometries within -area 1 2, a fit needs 3} {the geometries of the W and L lists within -area 1 3 have only one width, a fit needs 2 to find its width term} {the W and L lists give only 2 geometries, a fit needs 3}}

test characterise-7.3 {an -out or -work folder that can't be written fails before any deck runs} -body {
    global scratch
    clear blocked
    set blocker [file join $scratch blocked.file]
    close [open $blocker w]
    set results {}
    foreach where [list [list -out [file join $blocker tables]] [list -out $blocker] \
                       [list -work [file join $blocker runs]]] {
        set arguments [list characterise -device res_xhigh_po -W {0.69 1.41} -L {10 40} -mc 4 -seed 1 \
                           -corners tt -limits $::limits -out [file join $scratch blocked.out] \
                           -work [file join $scratch blocked.work] {*}$where]
        lassign [avert $arguments] code output
        lappend results $code [string match "avert characterise: -[string range [lindex $where 0] 1 end] folder * can't be written: *blocked.file is not a folder" $output]
    }
    lappend results [leftovers blocked]
} -result {1 1 1 1 1 1 blocked.file}

test characterise-7.4 {a table of another command line is kept unless -force is given} -body {
    global scratch limits
    clear owned
    set out [file join $scratch owned.out]
    set lists {-device res_xhigh_po -W {0.69 1.41} -L {10 40} -mc 4}
    set common [list -limits $limits -out $out -jobs 2]
    set results {}

    # First run writes the tt tables
    lassign [avert [concat characterise $lists -seed 1 -corners tt $common -work [file join $scratch owned.first]]] code
    lappend results $code
    set before [texts $out]

    # Another seed is refused, and nothing changes or is left behind
    lassign [avert [concat characterise $lists -seed 2 -corners tt $common -work [file join $scratch owned.second]]] code output
    lappend results $code [string match "avert characterise: */owned.out/res_xhigh_po/resistance_tt.txt was written by 'avert characterise -device res_xhigh_po -W {0.69 1.41} -L {10 40} -mc 4 -seed 1 -corners tt -limits *' (and 2 more tables), so this run would overwrite it; give -force to overwrite, or choose another -out" $output]
    lappend results [expr {[texts $out] eq $before}] [file exists [file join $scratch owned.second]]

    # The same command line with other -jobs and -work is not refused
    lassign [avert [concat characterise $lists -seed 1 -corners tt -limits $limits -out $out -jobs 1 \
                        -work [file join $scratch owned.third]]] code
    lappend results $code

    # Another corner writes only its own tables
    lassign [avert [concat characterise $lists -seed 2 -corners ss $common -work [file join $scratch owned.fourth]]] code
    lappend results $code [string match "* -seed 1 *" [first_line [file join $out res_xhigh_po fit_tt.txt]]] \
        [string match "* -seed 2 *" [first_line [file join $out res_xhigh_po fit_ss.txt]]]

    # -force overwrites
    lassign [avert [concat characterise $lists -seed 2 -corners tt $common -force -work [file join $scratch owned.fifth]]] code
    lappend results $code [string match "* -seed 2 -corners tt -limits *" [first_line [file join $out res_xhigh_po fit_tt.txt]]] \
        [string match "*-force*" [first_line [file join $out res_xhigh_po fit_tt.txt]]]
} -result {0 1 1 1 0 0 0 1 1 0 1 0}

test characterise-7.5 {a table that names no command line, or an unreadable one, is refused} -body {
    global scratch limits
    clear garbled
    set out [file join $scratch garbled.out]
    set arguments [list characterise -device res_xhigh_po -W {0.69 1.41} -L {10 40} -mc 4 -seed 1 \
                       -corners tt -limits $limits -out $out -jobs 2 -work [file join $scratch garbled.work]]
    lassign [avert $arguments] first
    set path [file join $out res_xhigh_po mismatch_tt.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text [string first \n $text]+1 end]
    close $channel
    lassign [avert $arguments] garbled output
    file delete $path
    file mkdir $path
    lassign [avert $arguments] folder output2
    list $first $garbled [string match "*mismatch_tt.txt does not name the command line that wrote it, so this run would overwrite it*" $output] \
        $folder [string match "*mismatch_tt.txt does not name the command line that wrote it*" $output2]
} -result {0 1 1 1 1}

test characterise-7.6 {make data writes all three devices into an empty folder, and again over them} -body {
    global root scratch
    clear makedata
    set out [file join $scratch makedata]
    set make [list make -s -C $root data DATA=$out JOBS=2 \
                  "FET_LISTS=-W '0.42 1' -L '1 2' -mc 4 -corners tt" \
                  "RES_LISTS=-W '0.69 1.41' -L '10 40' -mc 4 -corners tt"]
    set results {}
    foreach pass {1 2} {
        puts "characterise-7.6: make data, pass $pass"
        lappend results [catch {exec {*}$make 2>@1} output]
        lappend results [lsort [glob -nocomplain -directory $out -tails */*.txt]]
    }
    set results
} -result {0 {nfet_01v8/fit_tt.txt nfet_01v8/gmid_tt.txt nfet_01v8/mismatch_tt.txt pfet_01v8/fit_tt.txt pfet_01v8/gmid_tt.txt pfet_01v8/mismatch_tt.txt res_xhigh_po/fit_tt.txt res_xhigh_po/mismatch_tt.txt res_xhigh_po/resistance_tt.txt} 0 {nfet_01v8/fit_tt.txt nfet_01v8/gmid_tt.txt nfet_01v8/mismatch_tt.txt pfet_01v8/fit_tt.txt pfet_01v8/gmid_tt.txt pfet_01v8/mismatch_tt.txt res_xhigh_po/fit_tt.txt res_xhigh_po/mismatch_tt.txt res_xhigh_po/resistance_tt.txt}}

# Specification corners

test corners-1.1 {the limits file gives four corners} -body {
    global limits
    set corners [avert::corners::read $limits]
    list [dict keys $corners] [dict get $corners ss_hot]
} -result {{tt ss ff ss_hot} {name ss_hot process ss vdd 1.8 temp 85 res high cap high}}

test corners-1.2 {a garbled corner line fails} -body {
    set path [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n" garbled.toml]
    avert::corners::read $path
} -returnCodes error -match glob -result {*garbled.toml:3: can't read 'process tt'}

test corners-1.3 {a corner given twice fails} -body {
    set path [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n" twice.toml]
    avert::corners::read $path
} -returnCodes error -match glob -result {*twice.toml: corner tt is given twice}

test corners-1.4 {a missing limits file fails} -body {
    avert::corners::read [file join [temporaryDirectory] none.toml]
} -returnCodes error -match glob -result {limits file */none.toml can't be read: *}

test corners-2.1 {a spec row gives its keys, and a bound its number} -body {
    global limits
    set row [avert::corners::spec $limits settling]
    list [dict get $row figure] [dict get $row unit] [avert::corners::bound $limits settling max] \
        [avert::corners::bound $limits area max] [avert::corners::bound $limits span min]
} -result {settling.settle_us us 2 20000 0.45}

test corners-2.2 {a missing row, a missing bound and a bound that is not a number fail} -body {
    global limits
    set path [makeFile "\[\[spec\]\]\nname = \"settling\"\nmax = \"two\"\n" words.toml]
    set results {}
    foreach call [list [list avert::corners::spec $limits nosuch] [list avert::corners::bound $limits settling min] \
                      [list avert::corners::bound $path settling max]] {
        catch $call message
        lappend results [regsub {^.*/} $message {}]
    }
    join $results \n
} -match glob -result {trim8.limits.toml has no \[\[spec\]\] row named nosuch
trim8.limits.toml has no min
words.toml gives max 'two', not a number}

cleanupTests
