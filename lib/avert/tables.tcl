# Characterised table readers
package provide avert::tables 0.1
package require avert::ngspice

namespace eval ::avert::tables {}

# Lines of a table file without its comment lines; each is {number text}
proc ::avert::tables::lines {path} {
    if {![file exists $path]} {
        error "table $path does not exist (make data writes it)"
    }
    if {[catch {open $path r} channel]} {
        error "table $path can't be read: $channel"
    }
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend result $number $line
    }
    if {[llength $result] == 0} {
        error "table $path is empty"
    }
    return $result
}

# Fit file into a dict of name -> value, with the units checked
proc ::avert::tables::fit {path units} {
    set values [dict create]
    set first 1
    foreach {number line} [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {$first} {
            set first 0
            if {$words ne {name value unit}} {
                error "$path:$number: expected the header 'name value unit'"
            }
            continue
        }
        if {[llength $words] != 3} {
            error "$path:$number: expected 'name value unit', got '$line'"
        }
        lassign $words name value unit
        if {![::avert::ngspice::number $value]} {
            error "$path:$number: $name '$value' is not a number"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: $name is given twice"
        }
        dict set values $name $value
        dict set values $name.unit $unit
    }
    dict for {name unit} $units {
        if {![dict exists $values $name]} {
            error "$path has no $name"
        }
        if {[dict get $values $name.unit] ne $unit} {
            error "$path: $name is in [dict get $values $name.unit], expected $unit"
        }
    }
    return $values
}

# Table with a header row into a list of rows of the named columns
proc ::avert::tables::columns {path columns} {
    set rows {}
    set header ""
    foreach {number line} [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            set header $words
            set indices {}
            foreach column $columns {
                set index [lsearch -exact $header $column]
                if {$index < 0} {
                    error "$path:$number: the header has no column $column"
                }
                lappend indices $index
            }
            continue
        }
        if {[llength $words] != [llength $header]} {
            error "$path:$number: [llength $words] values for [llength $header] columns"
        }
        set row {}
        foreach index $indices column $columns {
            set value [lindex $words $index]
            if {![::avert::ngspice::number $value]} {
                error "$path:$number: $column '$value' is not a number"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "table $path has no rows"
    }
    return $rows
}

# Transistor tables of one corner: Pelgrom fit and gm/ID curves
# Curves are keyed by {w l}; each holds {ln(I L/W) gm/ID} rows in rising current.
proc ::avert::tables::fet {folder corner} {
    set fit [fit [file join $folder fit_$corner.txt] \
                 {a0 mV*um a1 mV*um^2 ab %*um w_min um w_max um l_min um l_max um}]
    set model [dict create a0 [expr {[dict get $fit a0] / 1000.0}] \
                   a1 [expr {[dict get $fit a1] / 1000.0}] ab [expr {[dict get $fit ab] / 100.0}]]

    # Covered current density for each characterised length
    set range {}
    dict for {name value} $fit {
        if {[regexp {^idw_min_l([0-9p]+)$} $name -> tag] && [dict exists $fit idw_max_l$tag]} {
            set length [string map {p .} $tag]
            lappend range [list $length $value [dict get $fit idw_max_l$tag]]
        }
    }
    if {[llength $range] == 0} {
        error "[file join $folder fit_$corner.txt] gives no covered current density (idw_min_l and idw_max_l rows)"
    }

    set path [file join $folder gmid_$corner.txt]
    set curves [dict create]
    foreach row [columns $path {w_um l_um id_a gmid_1_v}] {
        lassign $row w l id gmid
        if {$id <= 0 || $gmid <= 0} {
            continue
        }
        dict lappend curves [list $w $l] [list [expr {log($id * $l / $w)}] $gmid]
    }
    dict for {key rows} $curves {
        dict set curves $key [lsort -real -index 0 $rows]
    }
    return [dict create model $model fit $fit range [lsort -real -index 0 $range] curves $curves \
                widths [lsort -unique -real [lmap key [dict keys $curves] {lindex $key 0}]] \
                lengths [lsort -unique -real [lmap key [dict keys $curves] {lindex $key 1}]]]
}

# Resistor fit of one corner: mismatch, sheet and end resistance by width
proc ::avert::tables::res {folder corner} {
    set path [file join $folder fit_$corner.txt]
    set fit [fit $path {ar %*um l_min um l_max um}]
    set widths [dict create]
    dict for {name value} $fit {
        if {[regexp {^sheet_w([0-9p]+)$} $name -> tag]} {
            if {![dict exists $fit end_w$tag]} {
                error "$path has sheet_w$tag but no end_w$tag"
            }
            if {$value <= 0} {
                error "$path: sheet_w$tag $value is not positive"
            }
            dict set widths [string map {p .} $tag] [list $value [dict get $fit end_w$tag]]
        }
    }
    if {[dict size $widths] == 0} {
        error "$path gives no sheet resistance"
    }
    return [dict create ar [expr {[dict get $fit ar] / 100.0}] widths $widths \
                l_min [dict get $fit l_min] l_max [dict get $fit l_max]]
}
