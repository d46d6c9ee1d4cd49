# trim8 linearity bench, run by signoff for each corner and sample
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require avert::linearity
exit [::avert::linearity::main $root $argv]
