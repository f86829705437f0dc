* run at slow
.option seed=1
.param vdd=1.08
.param fclk=100000.0
.param mis=0f
.param rtol=0.001
.include cells.spice
.param mis = 230e-15
.param rtol = 1e-3
.tran 100n {tstop} uic
.param vdd=1.08
.param fclk=100000.0
.param mis=0f
.param rtol=0.001
