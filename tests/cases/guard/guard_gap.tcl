# Guard case: ring with a gap in its top side
source [file join [file dirname [info script]] ring.tcl]
ring::fets {{2 2} {5 2}}
ring::draw 0 0 8 5 3.85
ring::vss 3 0 5 0.3
