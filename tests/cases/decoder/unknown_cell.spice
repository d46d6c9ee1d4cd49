* trim8_decoder of one coarse bit and one fine bit that names a cell the kit lacks
.subckt trim8_decoder D0 D1 F1 F1B C1 CB1 VDD VSS
xf1b D0 VSS VSS VDD VDD F1B sky130_fd_sc_hd__nocell_1
xf1 F1B VSS VSS VDD VDD F1 sky130_fd_sc_hd__inv_1
xcb1 D1 VSS VSS VDD VDD CB1 sky130_fd_sc_hd__inv_1
xc1 CB1 VSS VSS VDD VDD C1 sky130_fd_sc_hd__inv_1
.ends
