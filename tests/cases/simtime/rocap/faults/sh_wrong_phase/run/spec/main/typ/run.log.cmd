cd faults/sh_wrong_phase/run/spec/main/typ && stdbuf -oL ngspice -b run.sp
