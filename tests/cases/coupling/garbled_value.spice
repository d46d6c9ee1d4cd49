* trim8_array with a capacitor value that does not parse
.subckt trim8_array OUT C16 VSS
Cw0 OUT C16 0.3f
Cw1 OUT C16 3.4e-1x6
.ends trim8_array
