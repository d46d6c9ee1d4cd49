* trim8_array just inside the budget
.subckt trim8_array OUT C16 F1 VSS
X0 cas F1 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
Cw0 OUT C16 2.5f
Cw1 F1 OUT 0.51f
Cw2 OUT VSS 10f
.ends trim8_array
