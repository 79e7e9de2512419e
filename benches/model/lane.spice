* ============================================================================
* lane.spice  whole transistor lane, PRBS through the channel
* ============================================================================
* setup.spice (written by model.py) holds the header, the cells, the
* driver's PWL sources, the code levels, pd_en, the stop time and the ring's
* initial condition.

.include setup.spice

Vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Channel and lane
* ----------------------------------------------------------------------------
Xchannel src_p src_n plate_p plate_n channel
Xlane plate_p plate_n band0 band1 band2 band3 band4
+     fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+     integ0 integ1 integ2 integ3 integ4 integ5
+     mon0 mon1 mon2 mon3 mon4 mon5 pd_en
+     d0q0 d0q1 d0q2 d0q3 d1q0 d1q1 d1q2 d1q3
+     e0q0 e0q1 e0q2 e0q3 e1q0 e1q1 e1q2 e1q3
+     mq0 mq1 mq2 mq3 div2 div4 word_clk vdd 0 lane

* ----------------------------------------------------------------------------
* Logic loads
* ----------------------------------------------------------------------------
Cl_d0q0 d0q0 0 5f
Cl_d0q1 d0q1 0 5f
Cl_d0q2 d0q2 0 5f
Cl_d0q3 d0q3 0 5f
Cl_d1q0 d1q0 0 5f
Cl_d1q1 d1q1 0 5f
Cl_d1q2 d1q2 0 5f
Cl_d1q3 d1q3 0 5f
Cl_e0q0 e0q0 0 5f
Cl_e0q1 e0q1 0 5f
Cl_e0q2 e0q2 0 5f
Cl_e0q3 e0q3 0 5f
Cl_e1q0 e1q0 0 5f
Cl_e1q1 e1q1 0 5f
Cl_e1q2 e1q2 0 5f
Cl_e1q3 e1q3 0 5f
Cl_mq0  mq0  0 5f
Cl_mq1  mq1  0 5f
Cl_mq2  mq2  0 5f
Cl_mq3  mq3  0 5f
Cl_word word_clk 0 10f

* KLU factors this deck about four times faster than the default solver.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* A 15 ps cap moves no lane figure by half its row's margin from 10 ps, and
* it rejects fewer points than 20 ps, so it also costs less.
tran 15p $&lane_stop
wrdata lane_wave v(plate_p) v(plate_n) v(xlane.sum_p) v(xlane.sum_n)
+ v(xlane.ck0) v(xlane.ck90) v(xlane.ck180) v(xlane.ck270) v(div4)
+ v(d0q0) v(d0q1) v(d0q2) v(d0q3) v(d1q0) v(d1q1) v(d1q2) v(d1q3)
+ v(xlane.up) v(xlane.dn) i(vvdd)
wrdata lane_state v(xlane.ph0) v(xlane.ph1) v(xlane.ph2) v(xlane.ph3)
+ v(xlane.ph4) v(xlane.ph5) v(xlane.ph6) v(xlane.ph7)
rusage all
quit
.endc
.end
