* trim8_decoder of three coarse bits and one fine bit, line 5 fed from C4 in place of C6
.subckt trim8_decoder D0 D1 D2 D3 F1 F1B C1 CB1 C2 CB2 C3 CB3 C4 CB4 C5 CB5 C6 CB6 C7 CB7 VDD VSS
xf1b D0 VSS VSS VDD VDD F1B sky130_fd_sc_hd__inv_1
xf1 F1B VSS VSS VDD VDD F1 sky130_fd_sc_hd__inv_1
xcb4 D3 VSS VSS VDD VDD CB4 sky130_fd_sc_hd__inv_1
xc4 CB4 VSS VSS VDD VDD C4 sky130_fd_sc_hd__inv_1
xcb2 C4 D2 VSS VSS VDD VDD CB2 sky130_fd_sc_hd__nor2_1
xc2 CB2 VSS VSS VDD VDD C2 sky130_fd_sc_hd__inv_1
xcb6 C4 D2 VSS VSS VDD VDD CB6 sky130_fd_sc_hd__nand2_1
xc6 CB6 VSS VSS VDD VDD C6 sky130_fd_sc_hd__inv_1
xcb1 C2 D1 VSS VSS VDD VDD CB1 sky130_fd_sc_hd__nor2_1
xc1 CB1 VSS VSS VDD VDD C1 sky130_fd_sc_hd__inv_1
xcb3 C2 D1 C4 VSS VSS VDD VDD CB3 sky130_fd_sc_hd__a21oi_1
xc3 CB3 VSS VSS VDD VDD C3 sky130_fd_sc_hd__inv_1
xcb5 C4 D1 C4 VSS VSS VDD VDD CB5 sky130_fd_sc_hd__a21oi_1
xc5 CB5 VSS VSS VDD VDD C5 sky130_fd_sc_hd__inv_1
xcb7 C6 D1 VSS VSS VDD VDD CB7 sky130_fd_sc_hd__nand2_1
xc7 CB7 VSS VSS VDD VDD C7 sky130_fd_sc_hd__inv_1
.ends
