cd spec/core/typ && stdbuf -oL ngspice -b run.sp
