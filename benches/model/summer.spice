* ============================================================================
* summer.spice  summer step from the hysteresis side
* ============================================================================

.include setup.spice

Vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Inputs at the stages' output levels, 50 ohm a side
* ----------------------------------------------------------------------------
* The hysteresis side flips from its low to its high level, with a 20 ps
* ramp centred on step_time.
Vhys hys 0 pwl(0 {hys_low} {step_time - 10p} {hys_low} {step_time + 10p} {hys_high})
Bhys_p hsrc_p 0 v = hys_cm + v(hys) / 2
Bhys_n hsrc_n 0 v = hys_cm - v(hys) / 2
Blin_p lsrc_p 0 v = lin_cm + lin_level / 2
Blin_n lsrc_n 0 v = lin_cm - lin_level / 2
Rhys_p hsrc_p hys_p 50
Rhys_n hsrc_n hys_n 50
Rlin_p lsrc_p lin_p 50
Rlin_n lsrc_n lin_n 50

* ----------------------------------------------------------------------------
* Summer with its lane loads
* ----------------------------------------------------------------------------
Xbias    vdd 0 nbias_cml nbias_hys nbias_ring                bias
Xsummer  hys_p hys_n lin_p lin_n sum_p sum_n nbias_cml vdd 0 summer
Xd0   sum_p sum_n 0 d0 d0_b vdd 0 sampler
Xe0   sum_p sum_n 0 e0 e0_b vdd 0 sampler
Xd1   sum_p sum_n 0 d1 d1_b vdd 0 sampler
Xe1   sum_p sum_n 0 e1 e1_b vdd 0 sampler
Xmon  sum_p sum_n 0 0 0 0 0 0 vdd m m_b vdd 0 monitor
Cw_sum_p  sum_p  0 15f
Cw_sum_n  sum_n  0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option reltol=1e-4
tran 2p $&summer_stop 0 5p
wrdata summer_wave v(sum_p) v(sum_n)
quit
.endc
.end
