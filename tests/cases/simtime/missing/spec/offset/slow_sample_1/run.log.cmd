cd spec/offset/slow_sample_1 && stdbuf -oL ngspice -b run.sp
