* trim8_array with OUT inside and FINE outside the budget
.subckt trim8_array OUT FINE C16 CB16 F4 VSS
Cw0 OUT C16 0.3f
Cw1 FINE CB16 1.9f
Cw2 F4 FINE 0.5f
Cw3 FINE VSS 4f
.ends trim8_array
