# trim8 xschem setup

# Load the kit's setup
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set, point it at the folder that holds sky130A"
}
source [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]

# Add the project's own cells
# The folder is taken from this file's place, so xschem finds the cells from
# any working folder.
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file normalize [info script]]] trim8]
