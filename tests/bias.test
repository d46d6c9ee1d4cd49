# Bias block tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::config
package require avert::schematic
package require avert::bias
package require avert::corners
package require avert::pdk
package require avert::ngspice
package require avert::characterise
cd $root

set scratch [file join $root build tests bias]
file delete -force $scratch
file mkdir $scratch
set header "written by tests/bias.test"

proc progress {text} {
    puts "bias.test: $text"
    flush stdout
}

set config [avert::config::read [file join $root cfg trim8.tcl]]
set corners [avert::corners::select [file join $root signoff trim8.limits.toml] {tt ss ff ss_hot}]

# Emit one cell and netlist it into folder
proc netlist {cell params folder} {
    global header root
    file mkdir $folder
    set path [file join $folder $cell.sch]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [avert::schematic::text $cell $params $header]
    close $channel
    exec sh [file join $root lib avert xschem_netlist.sh] $path $folder 2>@1
    set channel [open [file join $folder $cell.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

# Kit header of a corner with the supply parameter
proc header_of {name} {
    set definition [dict get $::corners $name]
    set corner [dict create]
    foreach key {process temp vdd res cap} {
        if {[dict exists $definition $key]} {
            dict set corner $key [dict get $definition $key]
        }
    }
    return [string trimright [avert::pdk::header $corner]]
}

# The bias bench with the header and cells put in, as signoff runs it
proc bench_deck {corner cells} {
    set channel [open [file join $::root benches bias.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] [header_of $corner]]
    foreach cell $cells {
        lappend deck ".include $cell"
    }
    return "[join [list {*}$deck {*}[lrange $lines 1 end]] \n]"
}

# Run prepared folders two at a time and fail on the first that failed
proc simulate {folders} {
    set results [avert::ngspice::run_all $folders 2 avert::characterise::quiet]
    foreach folder $folders {
        set result [dict get $results $folder]
        if {[dict get $result status] ne "ok"} {
            error "[dict get $result message] (see [file join $folder run.log])"
        }
    }
}

set figures {vcas_v vb_v ibias_ua start_us vcas_start_us vb_op_v vcas_op_v}

# Netlists of the committed configuration
progress "netlisting trim8_bias and trim8_unit from cfg/trim8.tcl"
set cells [file join $scratch cells]
set bias_text [netlist trim8_bias $config $cells]
netlist trim8_unit $config $cells
set bias_netlist [file join $cells trim8_bias.spice]
set unit_netlist [file join $cells trim8_unit.spice]

# Device lines of a netlist: name -> {nodes model parameters}
proc devices {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set fields {}
        set values {}
        foreach field $rest {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set values $key $value
            } else {
                lappend fields $field
            }
        }
        dict set result $name [list [lrange $fields 0 end-1] [lindex $fields end] $values]
    }
    return $result
}

# Schematic

test bias-1.1 {the netlist has the ports in order and the sized devices} -body {
    set found [devices $bias_text]
    set count [expr {[dict get $config rb_top] + [dict get $config rb_cas]}]
    set stack [dict get $config src_stack]
    set part [expr {[dict get $config src_l] / $stack}]
    set mult [dict get $config bias_m]
    set problems {}
    if {![regexp -line {^\.subckt trim8_bias VB VCAS VDD VSS$} $bias_text]} {
        lappend problems ports
    }

    # R_B from VDD through VCAS to VB
    set chain {}
    for {set index 1} {$index <= $count} {incr index} {
        lassign [dict get $found Rb$index] nodes model values
        lappend chain {*}[lrange $nodes 0 1]
        if {[lindex $nodes 2] ne "VSS" || $model ne [avert::bias::resistor_model [dict get $config rb_w]]
                || [dict get $values L] != [dict get $config rb_l]} {
            lappend problems Rb$index
        }
    }
    if {[lindex $chain 0] ne "VDD" || [lindex $chain end] ne "VB"
            || [lindex $chain [expr {2 * [dict get $config rb_top] - 1}]] ne "VCAS"} {
        lappend problems "chain $chain"
    }

    # Reference branch: M copies, diode closed by the switch drain
    for {set index 1} {$index <= $stack} {incr index} {
        lassign [dict get $found Msrc$index] nodes model values
        if {[lindex $nodes 1] ne "VB" || abs([dict get $values L] - $part) > 1e-6
                || [dict get $values W] != [dict get $config src_w] || [dict get $values m] != $mult} {
            lappend problems Msrc$index
        }
    }
    lassign [dict get $found Mcas] nodes model values
    if {[lrange $nodes 0 2] ne {cas VCAS src} || [dict get $values m] != $mult
            || [dict get $values W] != [dict get $config cas_w] || [dict get $values L] != [dict get $config cas_l]} {
        lappend problems Mcas
    }
    lassign [dict get $found Msw] nodes model values
    if {[lrange $nodes 0 2] ne {VB VDD cas} || [dict get $values m] != $mult} {
        lappend problems Msw
    }
    lassign [dict get $found Mcap] nodes model values
    if {$nodes ne {VSS VB VSS VSS} || [dict get $values m] != [dict get $config cvb_m]
            || [dict get $values W] != [dict get $config cvb_w] || [dict get $values L] != [dict get $config cvb_l]} {
        lappend problems Mcap
    }

    # Every nfet body on VSS
    dict for {name device} $found {
        lassign $device nodes model
        if {$model eq "sky130_fd_pr__nfet_01v8" && [lindex $nodes 3] ne "VSS"} {
            lappend problems "$name body"
        }
    }
    progress "trim8_bias: $count segments, $stack source parts, m $mult, problems: [expr {[llength $problems] ? $problems : "none"}]"
    set problems
} -result {}

# Operating point against the hand calculation

test bias-2.1 {I_REF at tt is (VDD - VB)/R_B with R_B from a lone segment, and V_CAS follows the tap} -body {
    set count [expr {[dict get $config rb_top] + [dict get $config rb_cas]}]
    set vdd [dict get $config vdd]
    set drop [format %.4f [expr {($vdd - 0.64) / $count}]]
    set folder [file join $scratch op]
    set deck [list "* trim8_bias operating point and a lone segment" [header_of tt] ".include $bias_netlist" \
                  "VDD vdd 0 $vdd" "XBIAS vb vcas vdd 0 trim8_bias" \
                  "VTOP t 0 1.2" "VBOT b 0 [expr {1.2 - $drop}]" "VM m b 0" \
                  "XLONE t m 0 [avert::bias::resistor_model [dict get $config rb_w]] L=[dict get $config rb_l] m=1" \
                  .control op "let iref = -i(vdd)" "let lone_r = $drop/i(vm)" "print v(vb) v(vcas) iref lone_r" .endc .end]
    avert::ngspice::prepare $folder "[join $deck \n]\n"
    simulate [list $folder]
    lassign [avert::ngspice::values $folder {v(vb) v(vcas) iref lone_r}] vb vcas iref segment

    # One segment short is 1/7 off and a factor of 2 is 100 % off, against 1 % allowed
    set r_b [expr {$count * $segment}]
    set hand [expr {($vdd - $vb) / $r_b}]
    set tap [expr {$vb + ($vdd - $vb) * [dict get $config rb_cas] / double($count)}]
    set unit [expr {$iref / [dict get $config bias_m]}]
    progress [format "tt: VB %.2f mV, R_B %d x %.2f kOhm, I_REF %.3f nA simulated, %.3f nA by hand; V_CAS %.4f V, tap %.4f V; I_U %.4f nA" \
                  [expr {$vb * 1e3}] $count [expr {$segment / 1e3}] [expr {$iref * 1e9}] [expr {$hand * 1e9}] $vcas $tap [expr {$unit * 1e9}]]
    list [expr {abs($iref / $hand - 1) < 0.01}] [expr {abs($vcas - $tap) < 0.002}] \
        [expr {abs($unit / [dict get $config i_unit] - 1) < 0.01}]
} -result {1 1 1}

test bias-2.2 {the VB capacitor gives the -cvb default of 10 pF at tt, measured at VB} -body {
    set folder [file join $scratch cap]
    set device [lindex [regexp -inline -line {^XMcap .*$} $bias_text] 0]
    set found [dict get [devices $device] Mcap]
    set values [lindex $found 2]
    set deck [list "* trim8_bias VB capacitor" [header_of tt] ".include $bias_netlist" \
                  "VDD vdd 0 [dict get $config vdd]" "XBIAS vb vcas vdd 0 trim8_bias" \
                  {*}[avert::bias::probe_lines vb [dict get $values W] [dict get $values L] [dict get $values m]] \
                  .control op "print v(vb)" {*}[avert::bias::probe_control] .endc .end]
    avert::ngspice::prepare $folder "[join $deck \n]\n"
    simulate [list $folder]
    lassign [avert::ngspice::values $folder {v(vb) probe_c}] vb capacitance
    progress [format "VB capacitor %d x %s/%s um: %.3f pF at VB %.2f mV" [dict get $values m] [dict get $values W] \
                  [dict get $values L] [expr {$capacitance * 1e12}] [expr {$vb * 1e3}]]
    expr {abs($capacitance / 10e-12 - 1) < 0.02}
} -result 1

# Start-up from zero supply at every corner

# Capacitance and conductance at VB at the bench's operating point
proc admittance_deck {corner} {
    set lines [list "* trim8_bias admittance at VB" [header_of $corner] ".include $::bias_netlist" \
                   ".include $::unit_netlist" "VDD vdd 0 {vdd}" "XBIAS vb vcas vdd 0 trim8_bias" \
                   "VLOAD load 0 {vdd}" "XLOAD vb vcas load 0 load load 0 trim8_unit m=38" "IAC 0 vb dc 0 ac 1" \
                   .control op "let iref = -i(vdd)" "print v(vb) iref" "ac lin 1 10 10" \
                   "let vb_c = imag(1/v(vb))/(2*pi*10)" "let vb_g = real(1/v(vb))" "print vb_c vb_g" .endc .end]
    return "[join $lines \n]\n"
}

set folders [dict create]
set admittances [dict create]
dict for {name definition} $corners {
    set folder [file join $scratch start_$name]
    avert::ngspice::prepare $folder [bench_deck $name [list $bias_netlist $unit_netlist]]
    dict set folders $name $folder
    set folder [file join $scratch admittance_$name]
    avert::ngspice::prepare $folder [admittance_deck $name]
    dict set admittances $name $folder
}
progress "running benches/bias.sp and an admittance deck at [join [dict keys $folders] {, }], two at a time"
set started [catch {simulate [list {*}[dict values $folders] {*}[dict values $admittances]]} problem]

# Start-up time of the hand model
# VB charges through R_B from the ramp while the reference takes
# I_REF exp(k (V - VB)), with k from the conductance at VB. The capacitance
# is the one at the operating point, which is the largest, because a gate
# below threshold has less, so the hand time is an upper estimate.
proc hand_start {vdd vb iref capacitance conductance} {
    set r_b [expr {($vdd - $vb) / $iref}]
    set k [expr {($conductance - 1.0 / $r_b) / $iref}]
    set step 5e-9
    set v 0.0
    set last 0.0
    for {set n 1} {$n <= 60000} {incr n} {
        set t [expr {$n * $step}]
        set supply [expr {min($vdd, $vdd * $t / 10e-6)}]
        set current [expr {($supply - $v) / $r_b - $iref * exp(min(20.0, $k * ($v - $vb)))}]
        set v [expr {$v + $current * $step / $capacitance}]
        if {abs($v - $vb) > 0.01 * $vb} {
            set last $t
        }
    }
    return [list [expr {$last * 1e6}] $r_b $k]
}

foreach name {tt ss ff ss_hot} number {1 2 3 4} {
    test bias-3.$number "VB and V_CAS start from zero supply and reach their operating point at $name" -body {
        if {$started} {
            error $problem
        }
        lassign [avert::ngspice::values [dict get $folders $name] $figures] vcas vb ibias start vcas_start vb_op vcas_op
        progress [format "%s: VB %.2f mV, V_CAS %.4f V, supply %.4f uA, VB within 1 %% after %.2f us, V_CAS after %.2f us" \
                      $name [expr {$vb * 1e3}] $vcas $ibias $start $vcas_start]
        list [expr {$start < 200}] [expr {$vcas_start < 200}] \
            [expr {abs($vb / $vb_op - 1) < 1e-4}] [expr {abs($vcas / $vcas_op - 1) < 1e-4}] \
            [expr {$vcas >= 0.7 && $vcas <= 0.9}] [expr {$ibias > 0 && $ibias <= 1.0}]
    } -result {1 1 1 1 1 1}
}

test bias-3.5 {the start-up time lies between 0.5 and 1 times the hand model at every corner} -body {
    if {$started} {
        error $problem
    }
    set results {}
    foreach name {tt ss ff ss_hot} {
        set start [lindex [avert::ngspice::values [dict get $folders $name] start_us] 0]
        lassign [avert::ngspice::values [dict get $admittances $name] {v(vb) iref vb_c vb_g}] vb iref capacitance conductance
        lassign [hand_start [dict get $corners $name vdd] $vb $iref $capacitance $conductance] hand r_b k
        progress [format "%s: C %.2f pF and g %.3f uS at VB, R_B %.4f MOhm, k %.2f /V: hand %.2f us, bench %.2f us (%.2f)" \
                      $name [expr {$capacitance * 1e12}] [expr {$conductance * 1e6}] [expr {$r_b / 1e6}] $k \
                      $hand $start [expr {$start / $hand}]]
        lappend results [expr {$start <= $hand && $start >= 0.5 * $hand}]
    }
    set results
} -result {1 1 1 1}

# The start figure of the bench on stand-in cells

# Stand-ins: VB and VCAS as pieces of line, the units as plain resistors
proc stand_in {folder vb_end vcas_end} {
    file mkdir $folder
    set channel [open [file join $folder trim8_bias.spice] w]
    puts $channel ".subckt trim8_bias VB VCAS VDD VSS"
    puts $channel "VSTANDB VB VSS dc 0.6 pwl(0 0 20u 0.612 30u $vb_end)"
    puts $channel "VSTANDC VCAS VSS dc 0.8 pwl(0 0 30u $vcas_end)"
    puts $channel "RSUPPLY VDD VSS 9meg"
    puts $channel ".ends"
    puts $channel ".subckt trim8_unit VB VCAS ON ONB OUT DUMP VSS"
    puts $channel "RLOAD OUT VSS 1meg"
    puts $channel ".ends"
    close $channel
    return [file join $folder trim8_bias.spice]
}

test bias-4.1 {the start figure: VB falling into the window from above and V_CAS rising into it from below} -body {
    # VB falls from 0.612 V at 20 us to 0.6054 V at 30 us and crosses 0.606 V
    # at 29.09 us; V_CAS rises to 0.7921 V and crosses 0.792 V at 29.996 us.
    set cells [stand_in [file join $scratch inside cells] 0.6054 0.7921]
    set folder [file join $scratch inside run]
    avert::ngspice::prepare $folder [bench_deck tt [list $cells]]
    simulate [list $folder]
    lassign [avert::ngspice::values $folder {start_us vcas_start_us}] start vcas_start
    progress [format "stand-in inside the window: start %.2f us (29.09 by hand), V_CAS %.2f us (30.00 by hand)" $start $vcas_start]
    list [expr {$start <= 29.091 && $start > 28.99}] [expr {$vcas_start <= 29.997 && $vcas_start > 29.89}]
} -result {1 1}

test bias-4.2 {the start figure: ends just outside 1 % on either side read the stop time} -body {
    set cells [stand_in [file join $scratch outside cells] 0.6061 0.7919]
    set folder [file join $scratch outside run]
    avert::ngspice::prepare $folder [bench_deck tt [list $cells]]
    simulate [list $folder]
    avert::ngspice::values $folder {start_us vcas_start_us}
} -result {3.0000000000e+02 3.0000000000e+02}

test bias-4.3 {a bias whose R_B is open at VDD never reads as started} -body {
    set folder [file join $scratch open]
    file mkdir [file join $folder cells]
    set broken [file join $folder cells trim8_bias.spice]
    set channel [open $broken w]
    puts -nonewline $channel [regsub -line {^(XRb1) VDD } $bias_text {\1 open }]
    close $channel
    avert::ngspice::prepare [file join $folder run] [bench_deck tt [list $broken $unit_netlist]]
    simulate [list [file join $folder run]]
    lassign [avert::ngspice::values [file join $folder run] {start_us vcas_start_us ibias_ua vcas_v}] start vcas_start ibias vcas
    progress [format "R_B open: start %.1f us, V_CAS %.1f us, supply %.3g uA, V_CAS %.4f V" $start $vcas_start $ibias $vcas]
    list $start $vcas_start [expr {$vcas < 0.7}]
} -result {3.0000000000e+02 3.0000000000e+02 1}

# Missing and garbled bias keys

foreach {number about key value message} {
    5.1 {a missing segment count} rb_cas {} {schematic of trim8_bias needs parameter rb_cas}
    5.2 {a garbled segment count} rb_top seven {schematic of trim8_bias: rb_top must be a whole number of at least 1, got 'seven'}
    5.3 {a garbled segment length} rb_l 112.8x {schematic of trim8_bias: rb_l must be a positive length in um, got '112.8x'}
    5.4 {a resistor width the kit lacks} rb_w 0.5 {schematic of trim8_bias: rb_w 0.5 is not a res_xhigh_po width of the kit (0.35, 0.69, 1.41, 2.85, 5.73 um)}
    5.5 {a negative capacitor count} cvb_m -1 {schematic of trim8_bias: cvb_m must be a whole number of at least 0, got '-1'}
    5.6 {a missing mirror ratio} bias_m {} {schematic of trim8_bias needs parameter bias_m}
} {
    test bias-$number "the schematic refuses $about" -body {
        if {$value eq ""} {
            set params [dict remove $config $key]
        } else {
            set params [dict replace $config $key $value]
        }
        avert::schematic::text trim8_bias $params $header
    } -returnCodes error -result $message
}

test bias-5.7 {a garbled bias key in the committed configuration fails in the reader} -body {
    set channel [open [file join $root cfg trim8.tcl] r]
    set text [read $channel]
    close $channel
    avert::config::parse [regsub -line {^rb_top .*$} $text {rb_top seven}] trim8.tcl
} -returnCodes error -match glob -result {trim8.tcl:*: rb_top 'seven' is not a number}

test bias-5.8 {a committed configuration without one bias key fails in the reader} -body {
    set channel [open [file join $root cfg trim8.tcl] r]
    set text [read $channel]
    close $channel
    avert::config::parse [regsub -line {^cvb_l .*\n} $text {}] trim8.tcl
} -returnCodes error -match glob -result {trim8.tcl: the bias keys come together, * without cvb_l}

test bias-5.9 {no capacitor is drawn for cvb_m 0} -body {
    set text [avert::schematic::text trim8_bias [dict replace $config cvb_m 0] $header]
    list [regexp {name=Mcap} $text] [regexp {name=Msw} $text]
} -result {0 1}

cleanupTests
