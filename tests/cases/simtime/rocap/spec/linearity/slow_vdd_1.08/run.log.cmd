cd spec/linearity/slow_vdd_1.08 && stdbuf -oL ngspice -b run.sp
