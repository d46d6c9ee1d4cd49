** guard case: closed ring around two nfets
.subckt guard_ring VSS
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=1
Xhalf VSS guard_half
.ends

.subckt guard_half VSS
XM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=1
.ends
