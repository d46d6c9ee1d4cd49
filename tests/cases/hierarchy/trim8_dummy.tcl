# trim8 dummy case for the build tests
