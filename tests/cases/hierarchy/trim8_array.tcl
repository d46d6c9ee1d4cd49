# trim8 array case for the build tests
set subcells {trim8_unit trim8_dummy}
