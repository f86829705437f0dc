* run at slow
.option seed=1
.param vdd=1.08
.param fclk=100000.0
.param mis=230f
.param rtol=0.0001
.include cells.spice
.param mis = 230e-15
.param rtol = 1e-4
.tran 100n {tstop} uic
.param vdd=1.08
.param fclk=100000.0
.param mis=230f
.param rtol=0.0001
