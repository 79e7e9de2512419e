cd spec/hysteresis/tt_sample_2 && stdbuf -oL ngspice -b run.sp
