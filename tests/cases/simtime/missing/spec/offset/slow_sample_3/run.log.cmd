cd spec/offset/slow_sample_3 && stdbuf -oL ngspice -b run.sp
