# Guard case: VSS labelled on metal1 beside the ring
source [file join [file dirname [info script]] ring.tcl]
ring::fets {{2 2} {5 2}}
ring::draw 0 0 8 5
::avert::draw::rect m1 8.5 1 9 2
ring::vss 8.5 1 9 2
