* trim8_array with a capacitor that lost its value
.subckt trim8_array OUT C16 VSS
Cw0 OUT C16 0.3f
Cw1 OUT VSS
Cw2 OUT C16 0.1f
.ends trim8_array
