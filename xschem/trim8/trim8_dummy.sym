v {xschem version=3.4.7 file_version=1.2 written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 20 80 20 {}
L 4 -80 -20 -80 20 {}
L 4 80 -20 80 20 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 30 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=inout}
T {VSS} 75 -6 0 1 0.15 0.15 {}
