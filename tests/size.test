# avert size tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::size
package require avert::yield
cd $root

set cases [file join $root tests cases size]
set scratch [file join $root build tests size]
file delete -force $scratch
file mkdir $scratch

proc progress {text} {
    puts "size.test: $text"
    flush stdout
}

# Run the command line and return its exit code and messages
proc avert {args} {
    set code [catch {exec tclsh [file join $::root avert] {*}$args 2>@1} output]
    regsub {\s*child process exited abnormally$} $output {} output
    return [list $code [string trim $output]]
}

set typed {size -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3}

# Thesis example and carry formula

test size-1.1 {the thesis example: doubling the unit width halves the source variance} -body {
    # Fit with no width term, so that only the area moves
    set fit {a0 0.0034 a1 0.0 ab 0.0}
    set ratio [expr {[avert::pelgrom::fet_sigma $fit 2.0 10 20] / [avert::pelgrom::fet_sigma $fit 1.0 10 20]}]
    lassign [avert::size::carry_factors 3] source resistor
    set lsb 240e-6
    set sigma_u [expr {49e-6 / $lsb / $source}]
    set sigma_r [expr {2e-6 / $lsb / $resistor}]
    set before [expr {[avert::size::carry_sigma 3 $sigma_u $sigma_r] * $lsb * 1e6}]
    set part [expr {$sigma_u * $ratio * $source * $lsb * 1e6}]
    set total [expr {[avert::size::carry_sigma 3 [expr {$sigma_u * $ratio}] $sigma_r] * $lsb * 1e6}]
    progress [format "thesis example: before %.3f uV, source part %.4f uV, total %.4f uV" $before $part $total]
    list [expr {abs($before - 49.04) < 0.01}] [expr {abs($part - 34.648) < 0.01}] [expr {abs($total - 34.71) < 0.01}]
} -result {1 1 1}

test size-1.2 {carry factors are sqrt(71) and sqrt(43) for three fine bits} -body {
    lassign [avert::size::carry_factors 3] source resistor
    list [expr {abs($source - sqrt(71)) < 1e-9}] [expr {abs($resistor - sqrt(43)) < 1e-9}] \
        [expr {abs($source - sqrt(71) / sqrt(2)) < 1e-9 || abs($source - sqrt(142)) < 1e-9}]
} -result {1 1 0}

test size-1.3 {carry factors for two fine bits by hand} -body {
    # 4 u_c - (u_1 + u_2 + u_3), and -2 r_0 + r_1 + r_2 + r_3
    lassign [avert::size::carry_factors 2] source resistor
    list [expr {abs($source - sqrt(16 + 3)) < 1e-9}] [expr {abs($resistor - sqrt(4 + 3)) < 1e-9}]
} -result {1 1}

test size-1.4 {the thesis rule gives what is left of the budget} -body {
    set u [avert::size::thesis_sigma_u 3 [expr {0.5 / 3}] 0.01]
    expr {abs(hypot(sqrt(71) * $u, sqrt(43) * 0.01) - 0.5 / 3) < 1e-12}
} -result 1

test size-1.5 {the thesis rule refuses a resistor that uses the whole budget} -body {
    avert::size::thesis_sigma_u 3 [expr {0.5 / 3}] [expr {0.5 / 3 / sqrt(43) * 1.000001}]
} -result -1

# Behavioural yield on hand-made draws

# One coarse unit high by one sigma, nothing else
proc single {unit} {
    set normals [lrepeat [expr {2 * 7 + 31 + 1}] 0.0]
    lset normals [expr {15 + $unit - 1}] 1.0
    return $normals
}

test size-2.1 {one high coarse unit: DNL and INL edges against a hand calculation} -body {
    lassign [avert::yield::limits 3 5 0.0 0.5 1.0 [single 1]] low high low2 high2
    # Carry step 1 + 8 s over the own LSB 1 + 8 s/255; INL at code 8
    set dnl_hand [expr {0.5 * 255 / (8.0 * 254 - 4)}]
    set inl_hand [expr {255.0 / (8 * 247 - 8)}]
    progress [format "dnl edge %.6f (hand %.6f), inl edge %.6f (hand %.6f)" $high $dnl_hand $high2 $inl_hand]
    list $low [expr {abs($high - $dnl_hand) < 1e-9}] $low2 [expr {abs($high2 - $inl_hand) < 1e-9}]
} -result {0.0 1 0.0 1}

test size-2.2 {just past the DNL edge fails, just inside passes} -body {
    set limits [avert::yield::limits 3 5 0.0 0.5 1.0 [single 1]]
    set result [dict create count 1 dnl_low [lindex $limits 0] dnl_high [lindex $limits 1] \
                    inl_low [lindex $limits 2] inl_high [lindex $limits 3]]
    set edge [lindex $limits 1]
    list [avert::yield::share $result [expr {$edge * (1 - 1e-6)}]] [avert::yield::share $result [expr {$edge * (1 + 1e-6)}]]
} -result {1.0 0.0}

test size-2.3 {a low coarse unit makes the same edges as a high one in the other direction} -body {
    set normals [single 1]
    lset normals 15 -1.0
    lassign [avert::yield::limits 3 5 0.0 0.5 1.0 $normals] low high
    # Carry step 1 - 8 s over 1 - 8 s/255
    set hand [expr {0.5 * 255 / (8.0 * 254 + 4)}]
    expr {abs($high - $hand) < 1e-9}
} -result 1

test size-2.4 {just past the INL edge fails when the DNL limit is loose} -body {
    set limits [avert::yield::limits 3 5 0.0 5.0 1.0 [single 1]]
    set result [dict create count 1 dnl_low [lindex $limits 0] dnl_high [lindex $limits 1] \
                    inl_low [lindex $limits 2] inl_high [lindex $limits 3]]
    set edge [lindex $limits 3]
    list [avert::yield::share $result [expr {$edge * (1 - 1e-6)}] inl] [avert::yield::share $result [expr {$edge * (1 + 1e-6)}] inl]
} -result {1.0 0.0}

test size-2.5 {a draw of the wrong length fails} -body {
    avert::yield::limits 3 5 0.0 0.5 1.0 [lrepeat 10 0.0]
} -returnCodes error -match glob -result {*needs 46 normal numbers, got 10}

test size-2.6 {the largest passing sigma is the greatest of unequal edges, in both orders} -body {
    set need 0.5
    set a [dict create count 2 dnl_low {0 0} dnl_high {0.02 0.03} inl_low {0 0} inl_high {0.25 0.25}]
    set b [dict create count 2 dnl_low {0 0} dnl_high {0.03 0.02} inl_low {0 0} inl_high {0.25 0.25}]
    list [format %.6f [avert::yield::largest $a $need]] [format %.6f [avert::yield::largest $b $need]]
} -result {0.030000 0.030000}

# Behavioural yield against the reference computations

# Standard error of p^samples from a count of single-DAC draws
proc spread {probability samples draws} {
    set p [expr {$probability ** (1.0 / $samples)}]
    return [expr {$samples * $p ** ($samples - 1) * sqrt($p * (1 - $p) / $draws)}]
}

set reference_draws 200000
set tool_draws 100000

test size-3.1 {40 samples at sigma_u 1.98 % pass DNL with probability 0.04} -body {
    progress "yield Monte Carlo of $tool_draws DACs at sigma_u 1.98 %, sigma_R 0"
    set result [avert::yield::draws 3 5 0.0 $tool_draws 11 0.5 1.0]
    set value [avert::yield::probability $result 0.0198 40 dnl]
    set tolerance [expr {3 * hypot([spread 0.04 40 $tool_draws], [spread 0.04 40 $reference_draws])}]
    progress [format "P(40 pass DNL) %.4f against 0.04, tolerance %.4f" $value $tolerance]
    expr {abs($value - 0.04) <= $tolerance}
} -result 1

test size-3.2 {40 samples at sigma_u 1.2 %, sigma_R 0.88 % pass DNL with 0.980 and INL with 0.944} -body {
    progress "yield Monte Carlo of $tool_draws DACs at sigma_R 0.88 %"
    set result [avert::yield::draws 3 5 0.0088 $tool_draws 12 0.5 1.0]
    set dnl [avert::yield::probability $result 0.012 40 dnl]
    set inl [avert::yield::probability $result 0.012 40 inl]
    set dnl_tolerance [expr {3 * hypot([spread 0.980 40 $tool_draws], [spread 0.980 40 $reference_draws])}]
    set inl_tolerance [expr {3 * hypot([spread 0.944 40 $tool_draws], [spread 0.944 40 $reference_draws])}]
    progress [format "DNL %.4f against 0.980 (tolerance %.4f), INL %.4f against 0.944 (tolerance %.4f)" \
                  $dnl $dnl_tolerance $inl $inl_tolerance]
    list [expr {abs($dnl - 0.980) <= $dnl_tolerance}] [expr {abs($inl - 0.944) <= $inl_tolerance}]
} -result {1 1}

# Least-area pick

test size-4.1 {the least area wins in both orders} -body {
    set small [dict create area 30.0 name small]
    set large [dict create area 31.0 name large]
    list [dict get [avert::size::least [list $small $large]] name] [dict get [avert::size::least [list $large $small]] name]
} -result {small small}

test size-4.2 {no candidate fails} -body {
    avert::size::least {}
} -returnCodes error -result {no candidate meets the limits}

set job [avert::size::options [list -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3 \
                                    -out [file join $scratch cfg trim8.tcl]]]

test size-4.3 {a source a hair above the allowed sigma is refused} -body {
    set at [avert::size::source_at $job 0.73 44.895]
    set target [dict get $at worst]
    set inside [avert::size::source_pick $job $target]
    set past [avert::size::source_pick $job [expr {$target * (1 - 1e-9)}]]
    progress "target [format %.6f $target]: picked [dict get $inside w]/[dict get $inside l], then [dict get $past w]/[dict get $past l]"
    list [expr {[dict get $inside worst] <= $target}] [expr {[dict get $inside area] <= 0.73 * 44.895 + 1e-9}] \
        [expr {[dict get $past worst] <= $target * (1 - 1e-9)}] \
        [expr {[dict get $past w] != 0.73 || [dict get $past l] != 44.895}]
} -result {1 1 1 1}

test size-4.4 {the worst corner is the greatest sigma in either corner order} -body {
    set results {}
    foreach corners {{tt ss_hot} {ss_hot tt}} {
        set other [avert::size::options [list -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3 \
                                             -corners $corners -out [file join $scratch cfg trim8.tcl]]]
        set at [avert::size::source_eval $other 2.2 20]
        lappend results [expr {[dict get $at worst] == max([dict get $at sigma tt], [dict get $at sigma ss_hot])}]
    }
    set results
} -result {1 1}

test size-4.5 {a current whose density no table covers is refused} -body {
    set other [dict replace $job iunit 1e-3]
    avert::size::source_eval $other 5 1
} -result {}

# Committed configuration against the tables and a second simulation

set config [avert::config::read [file join $root cfg trim8.tcl]]

foreach corner {tt ss ff ss_hot} number {1 2 3 4} {
    test size-5.$number "fit sigma_u at $corner within 10 % of the 1000-pair confirmation" -body {
        set at [avert::size::source_at $job [dict get $config src_w] [dict get $config src_l]]
        set fit [dict get $at sigma $corner]
        set confirmed [dict get $config sigma_u $corner]
        set difference [expr {100 * ($fit / $confirmed - 1)}]
        progress [format "%s: fit %.3f %%, confirmed %.3f %%, difference %+.1f %%" $corner \
                      [expr {100 * $fit}] [expr {100 * $confirmed}] $difference]
        expr {abs($difference) <= 10}
    } -result 1
}

test size-5.5 {recorded carry sigma follows from the recorded sigmas at every corner} -body {
    set results {}
    foreach corner {tt ss ff ss_hot} {
        set hand [expr {sqrt(71 * [dict get $config sigma_u $corner] ** 2 + 43 * [dict get $config sigma_r $corner] ** 2)}]
        lappend results [expr {abs([dict get $config carry_sigma_lsb $corner] / $hand - 1) < 1e-3}]
    }
    set results
} -result {1 1 1 1}

test size-5.6 {R1 of the committed unit resistor against a lone resistor in ngspice} -body {
    set folder [file join $scratch lone]
    set definition [dict get $job corners tt]
    set deck [list "* lone unit resistor" [string trimright [avert::characterise::header $definition 0]] \
                  "VT t 0 1.8" "I1 t 0 0" "VB b 0 1.75" \
                  "XR t m 0 sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f [dict get $config res_w]]] l=[dict get $config res_l]" \
                  "VM m b 0" .control op "print i(vm)" .endc .end]
    avert::ngspice::prepare $folder "[join $deck \n]\n"
    set results [avert::ngspice::run_all [list $folder] 1 avert::characterise::quiet]
    set current [lindex [avert::ngspice::values $folder {i(vm)}] 0]
    set value [expr {0.05 / abs($current)}]
    progress [format "lone resistor %.1f Ohm, recorded r1 %.1f Ohm" $value [dict get $config r1]]
    expr {abs($value / [dict get $config r1] - 1) < 0.002}
} -result 1

test size-5.7 {gm/ID of the committed source against its own operating point} -body {
    set folder [file join $scratch gmid]
    set definition [dict get $job corners tt]
    set source [dict create w [dict get $config src_w] l [dict get $config src_l] stack [dict get $config src_stack]]
    set count [dict get $source stack]
    set deck [list "* committed unit source at I_U" [string trimright [avert::characterise::header $definition 0]] \
                  "VDD vdd 0 1.8" "IR vdd g [dict get $config i_unit]"]
    set saves {}
    set below 0
    for {set index 1} {$index <= $count} {incr index} {
        set above [expr {$index == $count ? "g" : "n$index"}]
        lappend deck "XS$index $above g $below 0 sky130_fd_pr__nfet_01v8 W=[dict get $source w] L=[format %g [expr {[dict get $source l] / $count}]]"
        foreach parameter {gm gds gmbs} {
            lappend saves "@m.xs$index.msky130_fd_pr__nfet_01v8\[$parameter\]"
        }
        set below $above
    }
    lappend deck .control "save [join $saves]" op
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        foreach parameter {gm gds gmbs} {
            lappend deck "let s${index}_$parameter = @m.xs$index.msky130_fd_pr__nfet_01v8\[$parameter\]"
            lappend names s${index}_$parameter
        }
    }
    lappend deck "print [join $names]" .endc .end
    avert::ngspice::prepare $folder "[join $deck \n]\n"
    avert::ngspice::run_all [list $folder] 1 avert::characterise::quiet
    set devices {}
    foreach {gm gds gmbs} [avert::ngspice::values $folder $names] {
        lappend devices [list $gm $gds $gmbs]
    }
    # A diode-connected stack: the gate drives every part
    lassign [avert::characterise::stack_small_signal $devices] gm
    set direct [expr {$gm / [dict get $config i_unit]}]
    progress [format "gm/ID at I_U: operating point %.3f, recorded %.3f" $direct [dict get $config src_gmid]]
    expr {abs($direct / [dict get $config src_gmid] - 1) < 0.05}
} -result 1

# Noise estimate against closed forms

test size-7.1 {the resistor noise term against kT/C through the band} -body {
    set source [dict create w [dict get $config src_w] l [dict get $config src_l] stack [dict get $config src_stack]]
    set resistor [dict create value [dict create tt [dict get $config r1]]]
    set work_job [dict replace $job work [file join $scratch noise]]
    set estimate [avert::size::noise $work_job $source $resistor tt]

    # 4kTR through one pole, integrated from 1 Hz to 1 MHz
    set total [expr {8 * [dict get $config r1]}]
    set capacitance 1.1e-12
    set corner [expr {1.0 / (2 * acos(-1) * $total * $capacitance)}]
    set kelvin 300.15
    set power [expr {1.380649e-23 * $kelvin / $capacitance * 2 / acos(-1) * (atan(1e6 / $corner) - atan(1.0 / $corner))}]
    set hand [expr {sqrt($power) * 1e6}]
    set sum [expr {sqrt([dict get $estimate unit] ** 2 + [dict get $estimate bias] ** 2 + [dict get $estimate resistor] ** 2)}]
    progress [format "resistor term %.2f uV against %.2f uV by hand; total %.1f uV" [dict get $estimate resistor] $hand [dict get $estimate total]]
    list [expr {abs([dict get $estimate resistor] / $hand - 1) < 0.01}] [expr {abs($sum / [dict get $estimate total] - 1) < 1e-9}] \
        [expr {abs([dict get $estimate total] - [dict get $config noise_uv]) < 0.1}]
} -result {1 1 1}

# Bias sizing against a hand calculation

test size-8.1 {bias segments: R_B from VB and the target current, V_CAS from the tap ratio} -body {
    set table [dict get $job tables tt res]
    lassign [dict get $table widths 0.35] sheet end
    set vb 0.6364
    set design [avert::bias::segments 1.8 $vb 200e-9 $table 0.35]
    set count [expr {[dict get $design rb_top] + [dict get $design rb_cas]}]

    # R_B = (VDD - VB)/I_REF = 5.818 MOhm; taps of 6 and 7 segments by hand
    set hand [expr {(1.8 - $vb) / 200e-9}]
    set drawn [expr {$count * ($sheet * [dict get $design rb_l] / 0.35 + $end)}]
    set six [expr {$vb + (1.8 - $vb) / 6.0}]
    set seven [expr {$vb + (1.8 - $vb) / 7.0}]
    progress [format "R_B %.4f MOhm by hand, %d x 0.35/%s um gives %.4f MOhm; V_CAS %.4f V (6 segments %.4f V)" \
                  [expr {$hand / 1e6}] $count [dict get $design rb_l] [expr {$drawn / 1e6}] [dict get $design vcas] $six]
    list $count [dict get $design rb_top] [dict get $design rb_cas] \
        [expr {abs($drawn / $hand - 1) < 1e-4}] [expr {abs([dict get $design vcas] - $seven) < 1e-12}] \
        [expr {abs($six - 0.8) > 0.01}]
} -result {7 6 1 1 1 1}

test size-8.2 {bias tap: exactly 10 mV off passes, a hair further takes more segments} -body {
    set table [dict get $job tables tt res]
    # Seven segments put V_CAS at VB + (1.8 - VB)/7, which is 0.81 V for VB 0.645 V.
    # At VB 0.6451 V every count from 7 to 14 misses by more than 10 mV, and
    # 2 of 15 gives 0.7991 V.
    set edge [avert::bias::segments 1.8 0.645 200e-9 $table 0.35]
    set past [avert::bias::segments 1.8 0.6451 200e-9 $table 0.35]
    set counts {}
    foreach design [list $edge $past] {
        lappend counts [expr {[dict get $design rb_top] + [dict get $design rb_cas]}] [dict get $design rb_cas]
    }
    set counts
} -result {7 1 15 2}

test size-8.3 {bias capacitor: least count of probe devices, width trimmed to the target} -body {
    # 10 pF from 1.3466 pF at 10 um: 7.426 devices, so 8 of 10 x 7.426/8 = 9.2826 um, up to 9.285
    set trimmed [avert::bias::capacitor 10e-12 1.3466e-12 10 20]
    set whole [avert::bias::capacitor 10e-12 [expr {10e-12 / 7}] 10 20]
    set over [avert::bias::capacitor 10e-12 [expr {10e-12 / 7 * (1 - 1e-6)}] 10 20]
    set none [avert::bias::capacitor 0 1.3466e-12 10 20]
    lmap design [list $trimmed $whole $over $none] {list [dict get $design cvb_m] [dict get $design cvb_w]}
} -result {{8 9.285} {7 10} {8 8.755} {0 10}}

foreach {number about arguments message} {
    8.4 {VB at the supply} {1.8 1.8 200e-9} {bias: VB 1.8 V lies outside 0 to the supply 1.8 V}
    8.5 {VB above the V_CAS target} {1.8 0.81 200e-9} {bias: VB 0.8100 V is not below the V_CAS target 0.8 V}
    8.6 {a garbled VB} {1.8 0.6x 200e-9} {bias: vb '0.6x' is not a number}
    8.7 {no reference current} {1.8 0.6364 0} {bias: the reference current 0 A must be above 0}
} {
    test size-$number "bias segments refuse $about" -body {
        avert::bias::segments {*}$arguments [dict get $job tables tt res] 0.35
    } -returnCodes error -result $message
}

test size-8.8 {bias segments refuse a width the tables lack} -body {
    avert::bias::segments 1.8 0.6364 200e-9 [dict get $job tables tt res] 0.5
} -returnCodes error -result {bias: the resistor table has no width 0.5}

test size-8.9 {the committed bias keys follow from the tables and the recorded VB} -body {
    # The configuration's comment line gives VB at tt from the bias check
    set channel [open [file join $root cfg trim8.tcl] r]
    set text [read $channel]
    close $channel
    regexp {# Bias at tt: VB ([0-9.]+) mV} $text -> vb_mv
    set table [dict get $job tables tt res]
    lassign [dict get $table widths [dict get $config rb_w]] sheet end
    set count [expr {[dict get $config rb_top] + [dict get $config rb_cas]}]
    set r_b [expr {$count * ($sheet * [dict get $config rb_l] / [dict get $config rb_w] + $end)}]
    set current [expr {(1.8 - $vb_mv / 1e3) / $r_b / [dict get $config bias_m]}]
    set vcas [expr {$vb_mv / 1e3 + (1.8 - $vb_mv / 1e3) * [dict get $config rb_cas] / double($count)}]
    progress [format "committed bias: I_U %.4f nA by hand from VB %s mV, V_CAS %.4f V" [expr {$current * 1e9}] $vb_mv $vcas]
    list [expr {abs($current / [dict get $config i_unit] - 1) < 0.005}] [expr {abs($vcas - 0.8) <= 0.01}]
} -result {1 1}

# The bias check of the committed cell with its limits moved to the corner figures
set cell [avert::config::pick $config {src_w src_l src_stack cas_w cas_l sw_w sw_l}]
set unit_resistor [dict create w [dict get $config res_w] l [dict get $config res_l] value {}]
foreach corner {tt ss ff ss_hot} {
    lassign [dict get $job tables $corner res widths [dict get $config res_w]] sheet end
    dict set unit_resistor value $corner [expr {$sheet * [dict get $config res_l] / [dict get $config res_w] + $end}]
}
set bias_job [dict replace $job work [file join $scratch bias] jobs 2]

# Run the bias sizing with one limit replaced; returns the error or ok
proc bias_with {name value} {
    set saved [set ::avert::bias::$name]
    set ::avert::bias::$name $value
    try {
        avert::bias::size $::bias_job $::cell $::unit_resistor tt progress
        return ok
    } on error {message} {
        return $message
    } finally {
        set ::avert::bias::$name $saved
    }
}

test size-8.10 {the bias check: V_CAS just inside the window at ss_hot passes, just past fails} -body {
    # ss_hot gives 0.7906 V and ss 0.8136 V
    list [bias_with vcas_window {0.7906 0.8137}] [bias_with vcas_window {0.7907 0.8137}] \
        [bias_with vcas_window {0.7906 0.8135}]
} -match glob -result {ok {bias: V_CAS 0.7906 V at ss_hot lies outside 0.7907 to 0.8137 V; nothing written} {bias: V_CAS 0.8136 V at ss lies outside 0.7906 to 0.8135 V; nothing written}}

test size-8.11 {the bias check: a budget just under the ff current fails} -body {
    # ff draws 237.43 nA
    list [bias_with budget 237.5e-9] [bias_with budget 237.4e-9]
} -result {ok {bias: the bias draws 0.2374 uA at ff, over the 0.2374 uA budget; nothing written}}

# Bad input: clear message, non-zero exit, nothing written

set out [file join $scratch bad trim8.tcl]
foreach {number about words message} [list \
        6.1 {bits that are not fine plus coarse} {-bits 9} {*-bits 9 is not -fine 3 plus -coarse 5*} \
        6.2 {zero fine bits} {-bits 5 -fine 0} {*needs at least one fine bit*} \
        6.3 {a current outside the characterised range} {-iunit 1m} {*no source inside the characterised range*} \
        6.4 {zero DNL} {-dnl 0} {*-dnl '0' must be a number above 0*} \
        6.5 {negative DNL} {-dnl -0.5} {*-dnl '-0.5' must be a number above 0*} \
        6.6 {zero sigma} {-sigma 0} {*-sigma '0' must be a number above 0*} \
        6.7 {negative sigma} {-sigma -3} {*-sigma '-3' must be a number above 0*} \
        6.8 {missing tables} [list -data [file join $cases none]] {*does not exist (make data writes it)*} \
        6.9 {a garbled fit} [list -data [file join $cases garbled_fit] -corners tt] {*fit_tt.txt:3: a0 '3.41x6' is not a number*} \
        6.10 {a garbled gm/ID table} [list -data [file join $cases garbled_gmid] -corners tt] {*gmid_tt.txt:5: 7 values for 8 columns*} \
        6.11 {a current that is not a number} {-iunit twenty} {*-iunit 'twenty' is not a number*} \
        6.12 {an unknown corner} {-corners {tt hot}} {*unknown corner 'hot'*} \
        6.13 {a yield of one} {-yield 1} {*-yield '1' must lie between 0 and 1*} \
        6.16 {a negative VB capacitance} {-cvb -1p} {*-cvb -1p must be 0 or more*}] {
    test size-$number "bad input: $about" -body {
        file delete -force [file dirname $out]
        set options [dict create -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3 -out $out \
                         -work [file join $scratch work]]
        foreach {key value} $words {
            dict set options $key $value
        }
        lassign [avert size {*}$options] code output
        list $code [string match $message $output] [file exists $out]
    } -result {1 1 0}
}

test size-6.14 {an output folder that can't be written fails} -body {
    set path [file join $cases not_a_folder trim8.tcl]
    lassign [avert {*}$typed -out $path -work [file join $scratch work]] code output
    list $code [string match {*-out folder * can't be written*} $output] [file exists $path]
} -result {1 1 0}

test size-6.15 {a missing option fails} -body {
    lassign [avert size -bits 8 -fine 3 -coarse 5 -dnl 0.5 -sigma 3 -out $out] code output
    list $code $output
} -result {1 {avert size: -iunit is required}}

cleanupTests
