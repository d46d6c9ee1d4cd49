# avert package index
package ifneeded avert::config 0.1 [list source [file join $dir config.tcl]]
package ifneeded avert::emit 0.1 [list source [file join $dir emit.tcl]]
package ifneeded avert::layout 0.1 [list source [file join $dir layout.tcl]]
package ifneeded avert::schematic 0.1 [list source [file join $dir schematic.tcl]]
package ifneeded avert::pdk 0.1 [list source [file join $dir pdk.tcl]]
package ifneeded avert::cli 0.1 [list source [file join $dir cli.tcl]]
