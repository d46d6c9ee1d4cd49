* trim8_decoder cells with the subckt line lost
xf1b D0 VSS VSS VDD VDD F1B sky130_fd_sc_hd__inv_1
xf1 F1B VSS VSS VDD VDD F1 sky130_fd_sc_hd__inv_1
.ends
