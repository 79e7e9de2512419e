* ============================================================================
* summer.spice  summer step inside the drawn core
* ============================================================================
* The summer has no pins of its own in the drawn core, so its step is read
* from a flip of the whole core. The bench fits it to the summer's inputs and
* output as the hysteresis and linear stages drive them.

.include setup.spice

Vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Input through the preamp's output impedance
* ----------------------------------------------------------------------------
* The input sits below the lower threshold, then steps past the upper one
* with a 20 ps ramp centred on step_time.
Vflip flip 0 pwl(0 {flip_low} {step_time - 10p} {flip_low} {step_time + 10p} {flip_high})
Bsrc_p src_p 0 v = pre_cm + v(flip) / 2
Bsrc_n src_n 0 v = pre_cm - v(flip) / 2
Rsrc_p src_p in_p {source_r}
Rsrc_n src_n in_n {source_r}
Csrc_p in_p  0    {source_c}
Csrc_n in_n  0    {source_c}

* ----------------------------------------------------------------------------
* Core with its lane loads
* ----------------------------------------------------------------------------
Xbias    vdd 0 nbias_cml nbias_hys nbias_ring                bias
Xcore    in_p in_n sum_p sum_n nbias_hys nbias_cml vdd 0     dualpath_core
Xd0   sum_p sum_n 0 d0 d0_b vdd 0 sampler
Xe0   sum_p sum_n 0 e0 e0_b vdd 0 sampler
Xd1   sum_p sum_n 0 d1 d1_b vdd 0 sampler
Xe1   sum_p sum_n 0 e1 e1_b vdd 0 sampler
Xmon  sum_p sum_n 0 0 0 0 0 0 vdd m m_b vdd 0 monitor

Cw_pre_p  in_p   0 10f
Cw_pre_n  in_n   0 10f
Cw_sum_p  sum_p  0 15f
Cw_sum_n  sum_n  0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option reltol=1e-4
tran 2p $&summer_stop 0 5p
wrdata summer_wave v(in_p) v(in_n) v(xcore.hys_p) v(xcore.hys_n) v(xcore.lin_p) v(xcore.lin_n) v(sum_p) v(sum_n)
quit
.endc
.end
