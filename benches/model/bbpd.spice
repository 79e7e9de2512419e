* ============================================================================
* bbpd.spice  detector latency into the ring
* ============================================================================
* setup.spice holds the sample sources s_d0, s_e0, s_d1 and s_e1, each a PWL
* that changes one sampler clock-to-q after its clock.

.include setup.spice

Vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Clock at the detector, samples through inverter pairs
* ----------------------------------------------------------------------------
* The clock drives the detector straight from its source, so every sample
* changes more than 200 ps after the detector's own clock edge. Behind an
* inverter pair of its own the clock lagged its source more than the
* samples did, a sample changed 114 ps after the clock edge at ss and -40 C
* (a real sampler takes 185 ps or more), and a vote was lost.
Vclk clk 0 pulse(0 {vdd} {clock_delay} {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
Xd0a  s_d0  d0_b  vdd 0 bbpd_inv
Xd0b  d0_b  d0    vdd 0 bbpd_inv
Xe0a  s_e0  e0_b  vdd 0 bbpd_inv
Xe0b  e0_b  e0    vdd 0 bbpd_inv
Xd1a  s_d1  d1_b  vdd 0 bbpd_inv
Xd1b  d1_b  d1    vdd 0 bbpd_inv
Xe1a  s_e1  e1_b  vdd 0 bbpd_inv
Xe1b  e1_b  e1    vdd 0 bbpd_inv
Cw_ck  clk  0 60f
Cw_d0  d0   0 5f
Cw_e0  e0   0 5f
Cw_d1  d1   0 5f
Cw_e1  e1   0 5f

* ----------------------------------------------------------------------------
* Detector into the ring's proportional inputs
* ----------------------------------------------------------------------------
Vpd_en pd_en 0 {vdd}
Xbbpd  d0 e0 d1 e1 clk pd_en up dn vdd 0 bbpd
Cw_up  up 0 10f
Cw_dn  dn 0 10f

Xbias  vdd 0 nbias_cml nbias_hys nbias_ring bias
* band 16, fine 128, integ 32
Vhigh  high 0 {vdd}
Xring  0 0 0 0 high 0 0 0 0 0 0 0 high 0 0 0 0 0 high up dn nbias_ring
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring
.ic v(ph0)=0 v(ph4)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 5p $&bbpd_stop 0 10p
wrdata bbpd_wave v(clk) v(up) v(dn) v(d0) v(e0) v(d1) v(e1)
quit
.endc
.end
