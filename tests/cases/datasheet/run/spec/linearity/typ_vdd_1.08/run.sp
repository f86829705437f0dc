* run at tt, 1.08 V, 27 C (tests/datasheet.test)
.param vdd=1.08
.param fclk=100000.0
.include cells.spice
.end
