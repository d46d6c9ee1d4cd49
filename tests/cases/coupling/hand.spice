* trim8_array case of known sums, in the form of a Magic extraction
.subckt trim8_array OUT FINE VB VCAS F1 F1B F2 F2B F4 F4B C15 CB15 C16 CB16 C17 CB17 VSS
X0 DUMP F1B cas VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0714 ps=0.76 w=0.42 l=0.5
X1 cas F1 OUT VSS sky130_fd_pr__nfet_01v8 ad=0.0714 pd=0.76 as=0.1218 ps=1.42 w=0.42 l=0.5
X2 src VB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2291 pd=2.16 as=0.2291 ps=2.16 w=0.79 l=14.98
Rfloat0 net_13_33_0_m2 0 1e15
* OUT
Cw1 C16 OUT 0.35f
Cw2 OUT F1 1.2E-16
Cw3 F4B OUT 0.045f
Cw4 OUT CB16 2.7e-17
Cw5 C16 OUT 0.08f
Cw6 OUT C15 0.9f
Cw7 OUT VSS 5f
Cw8 OUT OUT 1f
Cw9 OUT F2
+ 6.1e-17
* FINE
Cw10 FINE F2B 0.21f
Cw11 F1 FINE 33e-18
Cw12 FINE CB16 15.5a
Cw13 FINE C17 0.4f
Cw14 FINE F2B 0.07fF
Cw15 F1 F1B 2f
* VB
Cw16 VB CB16 4.4e-16
Cw17 F4 VB 0.13f
Cw18 VB C16 0.2f
Cw19 VB VCAS 3f
Cw20 OUT VB 0.5f
Cw21 VB CB17 0.6f
Cw22 C16 CB16 1.1f
Cw23 VB net_13_33_0_m2 0.25f
.ends trim8_array
