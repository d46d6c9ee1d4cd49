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

test size-4.2.1 {whole numbers for -dnl and -sigma give the carry budget of real division} -body {
    set whole [avert::size::options [list -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 1 -sigma 3 -inl 2 \
                                         -out [file join $scratch cfg trim8.tcl]]]
    list [expr {[dict get $whole dnl] / [dict get $whole sigma]}] [dict get $whole inl]
} -result {0.3333333333333333 2.0}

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
    set source [dict merge [avert::size::source_at $job [dict get $config src_w] [dict get $config src_l]] \
                    [dict create w [dict get $config src_w] l [dict get $config src_l] stack [dict get $config src_stack]]]
    set resistor [dict create value [dict create tt [dict get $config r1]]]
    set sized_bias [dict create design [avert::config::pick $config {bias_m rb_w rb_l rb_top rb_cas cvb_w cvb_l cvb_m}]]
    set work_job [dict replace $job work [file join $scratch noise]]
    set estimate [avert::size::noise $work_job $source $resistor $sized_bias tt]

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

test size-7.2 {the VB line of the hand model against .noise of a one-unit replica line} -body {
    set model [dict get $estimate model]

    # A replica of one unit fed by a noiseless current: no R_B, M = 1, and
    # the gates of the replica and of unit A on the line
    set replica [dict replace $model rb 1e30 m 1]
    set gates [expr {[dict get $model coarse] + [dict get $model fine] + 1}]
    set design [dict create gmid [dict get $model gmid] gate [dict get $model gate] m 1 \
                    cvb [expr {[dict get $job cvb] - ($gates - 2) * [dict get $model cgate]}] cout 0.0]
    set hand [dict get [avert::lownoise::estimate $replica $design] bias]

    # The measured line through the same output
    set r1 [dict get $model r1]
    set total [expr {8 * $r1}]
    set gain [expr {([dict get $model coarse] * $total + [dict get $model fine] * $r1) ** 2}]
    set capacitance [expr {[dict get $model load] + [dict get $model wiring]}]
    set power 0.0
    set previous ""
    foreach {frequency density} [dict get $model replica_line] {
        set value [expr {$density * $gain / (1 + (2 * acos(-1) * $frequency * $total * $capacitance) ** 2)}]
        if {$previous ne ""} {
            lassign $previous f0 v0
            set power [expr {$power + ($value + $v0) / 2 * ($frequency - $f0)}]
        }
        set previous [list $frequency $value]
    }
    set measured [expr {sqrt($power)}]
    progress [format "replica line: hand model %.1f uV, .noise %.1f uV" [expr {$hand * 1e6}] [expr {$measured * 1e6}]]
    expr {abs($hand / $measured - 1) < 0.15}
} -result 1

# Noise model and study on a model of known terms

# A white unit spectrum at 20 points a decade, like the noise deck's
proc white {density low high} {
    set spectrum {}
    set steps [expr {int(round(20 * log10($high / $low)))}]
    for {set index 0} {$index <= $steps} {incr index} {
        lappend spectrum [expr {$low * 10 ** ($index / 20.0)}] $density
    }
    return $spectrum
}
set white_model [dict create spectrum [white 4.68e-27 1 1e6] gm 2.9e-7 cgate 0.19e-12 gmid 14.5 gate 35.5 \
                     kelvin 300.15 r1 117.65e3 rb 5.8e6 m 10 cvb 10e-12 coarse 31 fine 7 load 1e-12 wiring 0.1e-12]
set white_base [dict create gmid {tt 14.5} gate 35.5 m 10 cvb 10e-12 cout 0.0 text sized]
set white_settle [dict create limit 2e-6 r1 135e3 units 8 load 1e-12 wiring 0.1e-12]
set white_area [dict create array 9000 replica_rest 5.21 rb 300 cvb 1486 density 6.7e-15]
set white_sources [list [dict create gmid {tt 14.5} gate 35.5 text sized] \
                       [dict create gmid {tt 12.0} gate 60.0 text quieter] \
                       [dict create gmid {tt 11.0} gate 90.0 text quietest]]

# Integral of 1/((1 + (f/a)^2)(1 + (f/b)^2)) from low to high
proc two_poles {a b low high} {
    if {$b eq ""} {
        return [expr {$a * (atan($high / $a) - atan($low / $a))}]
    }
    set first [expr {(atan($high / $a) - atan($low / $a)) / $a}]
    set second [expr {(atan($high / $b) - atan($low / $b)) / $b}]
    return [expr {$a ** 2 * $b ** 2 / ($b ** 2 - $a ** 2) * ($first - $second)}]
}

test size-9.1 {each term of the hand model against its closed form} -body {
    set design [dict create gmid 14.5 gate 35.5 m 10 cvb 10e-12 cout 0.0]
    set terms [avert::lownoise::estimate $white_model $design]
    set r1 117.65e3
    set total [expr {8 * $r1}]
    set pole [expr {1 / (2 * acos(-1) * $total * 1.1e-12)}]
    set fourkt [expr {4 * 1.380649e-23 * 300.15}]
    set unit [expr {sqrt(4.68e-27 * (31 * $total ** 2 + 7 * $r1 ** 2) * [two_poles $pole "" 1 1e6])}]
    set resistor [expr {sqrt($fourkt * $total * [two_poles $pole "" 1 1e6])}]
    set conductance [expr {10 * 2.9e-7 + 1 / 5.8e6}]
    set line_pole [expr {$conductance / (2 * acos(-1) * (10e-12 + 48 * 0.19e-12))}]
    set low [expr {2.9e-7 ** 2 * (10 * 4.68e-27 + $fourkt / 5.8e6) / $conductance ** 2 * (31 * $total + 7 * $r1) ** 2}]
    set line [expr {sqrt($low * [two_poles $pole $line_pole 1 1e6])}]
    progress [format "units %.2f/%.2f uV, VB line %.2f/%.2f uV, resistors %.2f/%.2f uV (model/closed form)" \
                  [expr {[dict get $terms unit] * 1e6}] [expr {$unit * 1e6}] [expr {[dict get $terms bias] * 1e6}] \
                  [expr {$line * 1e6}] [expr {[dict get $terms resistor] * 1e6}] [expr {$resistor * 1e6}]]
    list [expr {abs([dict get $terms unit] / $unit - 1) < 0.01}] [expr {abs([dict get $terms bias] / $line - 1) < 0.01}] \
        [expr {abs([dict get $terms resistor] / $resistor - 1) < 0.01}] \
        [expr {abs(hypot(hypot([dict get $terms unit], [dict get $terms bias]), [dict get $terms resistor]) \
                        / [dict get $terms total] - 1) < 1e-9}]
} -result {1 1 1 1}

test size-9.2 {the largest capacitor at OUT and the area change against hand figures} -body {
    set cmax [avert::lownoise::largest_cout $white_settle]
    set hand [expr {0.85 * 2e-6 / (log(2) * 8 * 135e3) - 1.1e-12}]
    set design [dict create gate 35.5 m 20 cvb 20e-12 cout 1e-12]
    set change [avert::lownoise::area_change $white_area $white_base $design]
    set by_hand [expr {20 * 40.71 - 10 * 40.71 + 300 * (0.5 - 1) + 1486 + 1e-12 / 6.7e-15}]
    progress [format "largest capacitor at OUT %.4f pF (hand %.4f pF); area change %.1f um^2 (hand %.1f um^2)" \
                  [expr {$cmax * 1e12}] [expr {$hand * 1e12}] $change $by_hand]
    list [expr {abs($cmax / $hand - 1) < 1e-9}] [expr {abs($change - $by_hand) < 1e-6}]
} -result {1 1}

# Run the study on the white model at one limit
proc white_study {limit {sources ""}} {
    if {$sources eq ""} {
        set sources $::white_sources
    }
    return [avert::lownoise::study [dict create tt $::white_model] $::white_base $sources $limit \
                $::white_settle $::white_area 42]
}

test size-9.3 {a limit just above the sized design keeps it, just below takes the least change} -body {
    set sized [dict get [white_study 1.0] base noise]
    set above [dict get [white_study [expr {$sized * 1.001}]] proposal]
    set below [dict get [white_study [expr {$sized * 0.999}]] proposal]
    progress [format "sized %.2f uV; just below the limit takes %.4f pF at OUT for %+.2f um^2" [expr {$sized * 1e6}] \
                  [expr {[dict get $below cout] * 1e12}] [dict get $below area]]
    list [dict get $above area] [dict get $above cout] [dict get $above text] \
        [expr {[dict get $below noise] <= $sized * 0.999}] [expr {[dict get $below cout] > 0}] \
        [expr {[dict get $below area] > 0 && [dict get $below area] < 5}] [dict get $below m] [dict get $below text]
} -result {0.0 0.0 sized 1 1 1 10 sized}

test size-9.4 {a limit just above the quietest design is met, just below it nothing is} -body {
    set quietest [dict get [white_study 1e-9] quietest noise]
    set above [white_study [expr {$quietest * 1.002}]]
    set below [white_study [expr {$quietest * 0.999}]]
    progress [format "quietest %.2f uV; just above: %s, M %d; just below: %s" [expr {$quietest * 1e6}] \
                  [dict get $above proposal text] [dict get $above proposal m] \
                  [expr {[dict get $below proposal] eq "" ? "nothing" : "a proposal"}]]
    list [expr {[dict get $above proposal] ne ""}] [expr {[dict get $above proposal noise] <= $quietest * 1.002}] \
        [dict get $below proposal] [expr {abs([dict get $below quietest noise] / $quietest - 1) < 1e-12}]
} -result {1 1 {} 1}

test size-9.5 {the least-area proposal is the same with the sources in either order} -body {
    set sized [dict get [white_study 1.0] base noise]
    set limit [expr {$sized * 0.8}]
    set forward [dict get [white_study $limit] proposal]
    set backward [dict get [white_study $limit [list [lindex $white_sources 0] [lindex $white_sources 2] \
                                                    [lindex $white_sources 1]]] proposal]
    progress [format "at %.1f uV: %s, M %d, VB %.3g pF, OUT %.3g pF, %+.1f um^2" [expr {$limit * 1e6}] \
                  [dict get $forward text] [dict get $forward m] [expr {[dict get $forward cvb] * 1e12}] \
                  [expr {[dict get $forward cout] * 1e12}] [dict get $forward area]]
    list [expr {$forward eq $backward}] [expr {[dict get $forward noise] <= $limit}]
} -result {1 1}

test size-9.6 {bad study input fails} -body {
    set results {}
    foreach call [list \
            {avert::lownoise::estimate [dict remove $white_model gm] [dict create gmid 14.5 gate 35.5 m 10 cvb 1e-11 cout 0]} \
            {avert::lownoise::estimate [dict replace $white_model spectrum {1 4e-27 10 x}] [dict create gmid 14.5 gate 35.5 m 10 cvb 1e-11 cout 0]} \
            {avert::lownoise::estimate [dict replace $white_model spectrum {10 4e-27 1 4e-27}] [dict create gmid 14.5 gate 35.5 m 10 cvb 1e-11 cout 0]} \
            {white_study 0} \
            {avert::lownoise::study [dict create tt $white_model] $white_base $white_sources 1e-4 $white_settle $white_area 5}] {
        catch $call message
        lappend results $message
    }
    join $results \n
} -result {noise model has no gm
noise model: '10 x' is not a frequency and a density
noise model: the spectrum's frequencies do not rise at 1 Hz
noise study: the limit '0' is not a positive number
noise study: the largest mirror ratio '5' is below the sized 10}

# The noise objective of the command, on a quick run at tt

# Run a quick sizing at tt with a noise limit; returns code, output and the written configuration
proc quick {name limit} {
    global scratch
    set out [file join $scratch quick_$name trim8.tcl]
    file delete -force [file dirname $out]
    lassign [avert size -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3 -corners tt -pairs 50 \
                 -draws 2000 -jobs 2 -noise $limit -out $out -work [file join $scratch quick_work_$name]] code output
    set written ""
    if {[file exists $out]} {
        set written [avert::config::read $out]
    }
    return [list $code $output $written]
}

test size-10.1 {-noise just above the sized estimate writes the sized design, just below writes a change that meets it} -body {
    lassign [quick loose 1] code output loose
    set sized [expr {[dict get $loose noise_uv] * 1e-6}]
    lassign [quick above [expr {$sized * 1.002}]] code_above output_above above
    lassign [quick below [expr {$sized * 0.998}]] code_below output_below below
    progress [format "sized %.1f uV; just below the limit the written design gives %.1f uV with M %d and %s" \
                  [dict get $loose noise_uv] [dict get $below noise_uv] [dict get $below bias_m] \
                  [expr {[dict exists $below cout_m] ? "an OUT capacitor of [dict get $below cout_m] x [dict get $below cout_w]/[dict get $below cout_l] um" : "no OUT capacitor"}]]
    list $code $code_above [string match "*the sized design meets the limit*" $output_above] \
        [expr {[dict get $above noise_uv] == [dict get $loose noise_uv]}] [dict exists $above cout_m] \
        $code_below [string match "*taking the proposal*" $output_below] \
        [expr {[dict get $below noise_uv] <= [dict get $loose noise_uv] * 0.998 + 0.05}]
} -result {0 0 1 1 0 0 1 1}

test size-10.2 {-noise below the quietest design of the study fails and writes nothing} -body {
    lassign [quick tight 1u] code output written
    regexp {quietest: .*?; ([0-9.]+) uV at} $output -> quietest
    progress "the quietest design gives $quietest uV"
    list $code [string match "*no design of the noise study meets -noise 1e-06 V; nothing written*" $output] \
        [expr {$written eq ""}] [expr {$quietest > 100}]
} -result {1 1 1 1}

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
        6.16 {a negative VB capacitance} {-cvb -1p} {*-cvb -1p must be 0 or more*} \
        6.17 {a noise limit of zero} {-noise 0} {*-noise 0 must be above 0*} \
        6.18 {a noise limit that is not a number} {-noise low} {*-noise 'low' is not a number*}] {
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
