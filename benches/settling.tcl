# trim8 settling bench, run by signoff for each corner
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require avert::settling
exit [::avert::settling::main $root $argv]
