cd spec/hysteresis/tt_sample_1 && stdbuf -oL ngspice -b run.sp
