* Eight ladder units of res_xhigh_po 0.69/37.33 um in series, about 941 kOhm,
* with an end dummy, laid out like the ladder of trim8
.subckt chain TOP BOTTOM VSS
xlad TOP BOTTOM VSS chain_ladder
.ends

.subckt chain_ladder TOP BOTTOM VSS
XDL VSS VSS VSS chain_res
XR1 TOP n1 VSS chain_res
XR2 n1 n2 VSS chain_res
XR3 n2 n3 VSS chain_res
XR4 n3 n4 VSS chain_res
XR5 n4 n5 VSS chain_res
XR6 n5 n6 VSS chain_res
XR7 n6 n7 VSS chain_res
XR8 n7 BOTTOM VSS chain_res
.ends

.subckt chain_res A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p69 L=37.33 mult=1 m=1
.ends
