* ============================================================================
* frontend_pulse.spice  driver step through channel and preamp
* ============================================================================

.include setup.spice

Vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Driver, scaled so the preamp stays nearly linear
* ----------------------------------------------------------------------------
* 100 ps from 20 to 80% is a 167 ps linear ramp, centred on step_time.
Vsrc_p src_p 0 pwl(0 {drive_cm - drive_side} {step_time - 83.33p} {drive_cm - drive_side}
+                  {step_time + 83.33p} {drive_cm + drive_side})
Vsrc_n src_n 0 pwl(0 {drive_cm + drive_side} {step_time - 83.33p} {drive_cm + drive_side}
+                  {step_time + 83.33p} {drive_cm - drive_side})
Xchannel src_p src_n plate_p plate_n channel

* ----------------------------------------------------------------------------
* Front end with its lane loads
* ----------------------------------------------------------------------------
Xbias    vdd 0 nbias_cml nbias_hys nbias_ring                bias
Xplate   plate_p plate_n vdd 0                               plate_bias
Xpreamp  plate_p plate_n pre_p pre_n nbias_cml vdd 0         preamp
Xcore    pre_p pre_n sum_p sum_n nbias_hys nbias_cml vdd 0   dualpath_core

* samplers idle in precharge, as a load on the summer
Xd0   sum_p sum_n 0 d0 d0_b vdd 0 sampler
Xe0   sum_p sum_n 0 e0 e0_b vdd 0 sampler
Xd1   sum_p sum_n 0 d1 d1_b vdd 0 sampler
Xe1   sum_p sum_n 0 e1 e1_b vdd 0 sampler
Xmon  sum_p sum_n 0 0 0 0 0 0 vdd m m_b vdd 0 monitor

* wires as in the lane
Cw_pre_p  pre_p  0 10f
Cw_pre_n  pre_n  0 10f
Cw_sum_p  sum_p  0 15f
Cw_sum_n  sum_n  0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option reltol=1e-4
tran 5p $&pulse_stop 0 10p
wrdata pulse_wave v(plate_p) v(plate_n) v(pre_p) v(pre_n)
quit
.endc
.end
