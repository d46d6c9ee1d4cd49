# Kit model header tests
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require avert::pdk

file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Run a body with PDK_ROOT set to a value, or unset for {}
proc with_pdk_root {value body} {
    set saved [array get ::env PDK_ROOT]
    if {$value eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $value
    }
    catch {uplevel 1 $body} result options
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
    return -options $options $result
}

test pdk-1.1 {an unknown process fails} -body {
    avert::pdk::header {process typical temp 27}
} -returnCodes error -result {unknown process 'typical' (known: tt, ss, ff, sf, fs)}

test pdk-1.2 {a missing PDK_ROOT fails} -body {
    with_pdk_root {} {avert::pdk::header {process tt temp 27}}
} -returnCodes error -result {PDK_ROOT is not set}

test pdk-1.3 {a missing library file fails} -body {
    avert::pdk::header {process tt temp 27 kit nokit}
} -returnCodes error -match glob -result {kit library */nokit/libs.tech/combined/sky130.lib.spice does not exist}

test pdk-1.4 {a library without the section fails} -setup {
    set kit [makeDirectory [file join nokit libs.tech combined]]
    makeFile ".lib ff\n.include ff.spice\n.endl ff\n" sky130.lib.spice $kit
} -body {
    with_pdk_root [temporaryDirectory] {
        avert::pdk::header {process tt temp 27 kit nokit}
    }
} -cleanup {
    removeDirectory nokit
} -returnCodes error -match glob -result {*sky130.lib.spice has no section 'tt'}

test pdk-1.5 {a missing temperature fails} -body {
    avert::pdk::header {process tt}
} -returnCodes error -result {corner has no temp}

test pdk-1.6 {an unknown key fails} -body {
    avert::pdk::header {process tt temp 27 corner slow}
} -returnCodes error -match glob -result {unknown corner key 'corner'*}

test pdk-1.7 {a passive pair the kit lacks fails} -body {
    avert::pdk::header {process tt temp 27 res high cap typical}
} -returnCodes error -match glob -result {kit file */res_high__cap_typical.spice does not exist*}

test pdk-2.1 {the tt header loads the section's own files} -body {
    set text [avert::pdk::header {process tt temp 27}]
    set included [regexp -all -inline -line {^\.include (\S+)$} $text]
    set missing {}
    foreach {line path} $included {
        if {![file isfile $path]} {
            lappend missing $path
        }
    }
    list [expr {[llength $included] / 2}] $missing [regexp -line {^\.lib} $text] \
        [regexp -line {^\.temp 27$} $text] [regexp {parameters_fet_tt\.spice} $text]
} -result {13 {} 0 1 1}

test pdk-2.2 {the slow hot corner takes the high passives} -body {
    set text [avert::pdk::header {process ss temp 85 res high cap high vdd 1.8}]
    list [regexp {parameters_fet_ss\.spice} $text] [regexp {parameters_res_high\.spice} $text] \
        [regexp {parameters_cap_high\.spice} $text] [regexp {res_high__cap_high\.spice} $text] \
        [regexp {_nom\.spice|typical} $text] [regexp -line {^\.temp 85$} $text] \
        [regexp -line {^\.param vdd=1\.8$} $text]
} -result {1 1 1 1 0 1 1}

test pdk-3.1 {ngspice loads the tt header} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set folder [makeDirectory pdk]
    makeFile "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck" .spiceinit $folder
    set deck [makeFile [string cat \
        "* nfet_01v8 at the tt header\n" \
        [avert::pdk::header {process tt temp 27 vdd 1.8}] \
        "VD d 0 {vdd}\nVG g 0 0.9\n" \
        "XM d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1\n" \
        ".control\nop\nlet drain_ua = -i(vd)*1e6\nprint drain_ua\n.endc\n.end"] pdk.sp $folder]
    set ::env(SPICE_USERINIT_DIR) $folder
    puts "pdk: running ngspice on $deck"
    set log [exec ngspice -b $deck 2>@1]
    if {[regexp -line {^\s*(Error|error:).*$} $log line]} {
        error "ngspice reported: $line"
    }
    if {![regexp -line {^drain_ua = (\S+)$} $log -> current]} {
        error "ngspice printed no drain current"
    }
    puts "pdk: nfet_01v8 W 1 L 1 at 0.9 V gate draws $current uA"
    expr {$current > 1 && $current < 100}
} -cleanup {
    removeDirectory pdk
} -result 1

cleanupTests
