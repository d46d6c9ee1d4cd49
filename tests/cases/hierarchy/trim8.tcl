# trim8 top case for the build tests
set subcells {trim8_array trim8_res}
