* ============================================================================
* stages.spice  hysteresis thresholds, levels and steps
* ============================================================================
* The hysteresis and linear stages share their input, as behind the preamp,
* and drive the summer and the samplers. The input runs slow ramps both ways
* from a known state, a fast flip from low to high, and a small step for the
* linear stage.

.include setup.spice

Vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Input through the preamp's output impedance
* ----------------------------------------------------------------------------
* source_r and source_c come from the unloaded preamp in the transfer run, so
* the latch's kick onto its input is divided as in the lane.
Vramp ramp 0 pwl(0 0  2n 0  32n {-ramp_peak}  35n {-ramp_peak}  45n 0  50n 0
+                80n {ramp_peak}  83n {ramp_peak}  93n 0  98n 0
+                128n {-ramp_peak}  131n {-ramp_peak}  141n 0  146n 0
+                {flip_time - 25p} 0  {flip_time + 25p} {flip_peak}  152n {flip_peak}  160n 0
+                {small_time - 10p} 0  {small_time + 10p} {small_step}  {stages_stop} {small_step})
Bsrc_p src_p 0 v = pre_cm + v(ramp) / 2
Bsrc_n src_n 0 v = pre_cm - v(ramp) / 2
Rsrc_p src_p in_p {source_r}
Rsrc_n src_n in_n {source_r}
Csrc_p in_p  0    {source_c}
Csrc_n in_n  0    {source_c}

* ----------------------------------------------------------------------------
* Stages with their lane loads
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
tran 10p $&stages_stop 0 20p
wrdata stages_wave v(in_p) v(in_n) v(xcore.hys_p) v(xcore.hys_n) v(xcore.lin_p) v(xcore.lin_n) v(sum_p) v(sum_n)
quit
.endc
.end
