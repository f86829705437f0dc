* run at tt, 1.2 V, 27 C (tests/datasheet.test)
.param vdd=1.2
.param fclk=100000.0
.end
