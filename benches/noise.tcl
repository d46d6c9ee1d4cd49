# trim8 noise bench, run by signoff for each corner
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require avert::noise
exit [::avert::noise::main $root $argv]
