* linearity at slow, vdd=1.08
