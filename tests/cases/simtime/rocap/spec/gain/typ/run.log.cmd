cd 'spec/gain/typ' && stdbuf -oL ngspice -b run.sp
