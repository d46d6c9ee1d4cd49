** guard case: two rings around three nfets
.subckt guard_two VSS
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=2
XM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=1
.ends
