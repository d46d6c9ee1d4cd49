# View emitter
package provide avert::emit 0.1
package require avert::schematic
package require avert::layout
package require avert::files

namespace eval ::avert::emit {
    variable schematics {
        trim8_unit trim8_res trim8_dummy trim8_array trim8_ladder
        trim8_bias trim8_decoder trim8
    }
}

# Write every view of a configuration, all or nothing
# Every cell gets a symbol too, because xschem netlists a hierarchy
# through the symbols of its subcells.
proc ::avert::emit::run {params xschem_dir magic_dir header} {
    variable schematics

    # Build every text before writing any
    set files {}
    foreach cell $schematics {
        lappend files [file join $xschem_dir $cell.sch] \
            [::avert::schematic::text $cell $params $header]
        lappend files [file join $xschem_dir $cell.sym] \
            [::avert::schematic::symbol $cell $params $header]
    }
    foreach cell [::avert::layout::cells] {
        lappend files [file join $magic_dir $cell.tcl] \
            [::avert::layout::text $cell $params $header]
    }

    # Add the array's track table
    package require avert::tracks
    lappend files [file join $magic_dir trim8_array.tracks] [::avert::tracks::table $params $header]

    return [::avert::files::write_all $files]
}

# Describe the array plan in one line
proc ::avert::emit::plan_line {params} {
    package require avert::plan
    set plan [::avert::plan::configured $params]
    set counts [dict create dummy 0 spare 0 unit 0]
    foreach slot [dict get $plan slots] {
        set role [lindex $slot 2]
        dict incr counts [expr {$role in {dummy spare} ? $role : "unit"}]
    }
    set moments [::avert::plan::moments $plan]
    set inl {}
    foreach direction {x y quadratic} {
        lappend inl [format %.3f [::avert::plan::gradient_inl $plan $direction]]
    }
    return [format "array plan %d rows by %d columns, %d units, %d dummies and %d spares (row %d column %d beside a segment),\
            largest running first moment %.2f half-widths at segment %d and second moment %.2f at segment %d,\
            INL of a 1 %% gradient %s LSB (columns), %s LSB (rows), %s LSB (quadratic)" \
        [dict get $plan rows] [dict get $plan columns] [dict get $counts unit] [dict get $counts dummy] \
        [dict get $counts spare] {*}[dict get $plan spare] {*}[dict get $moments first] \
        {*}[dict get $moments second] {*}$inl]
}
