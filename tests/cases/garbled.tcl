# garbled configuration for the reader tests
block trim8
i_unit {20e-9
vdd 1.8
