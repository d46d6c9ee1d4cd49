# trim8 hand values, the reader tests' base case
block trim8
i_unit 20e-9
vdd 1.8
src_w 2.2
src_l 20
src_stack 1
cas_w 1.0
cas_l 4.0
sw_w 0.42
sw_l 0.5
res_w 0.69
res_l 37.32
v_cas 0.8
