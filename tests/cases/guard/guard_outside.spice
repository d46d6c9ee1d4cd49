** guard case: three nfets, one outside the ring
.subckt guard_outside VSS
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=3
.ends
