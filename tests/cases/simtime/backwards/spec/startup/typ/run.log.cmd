cd spec/startup/typ && stdbuf -oL ngspice -b run.sp
