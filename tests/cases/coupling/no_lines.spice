* trim8_array with no decoder line
.subckt trim8_array OUT FINE VB VSS
Cw0 OUT VSS 0.3f
Cw1 FINE VB 0.1f
.ends trim8_array
