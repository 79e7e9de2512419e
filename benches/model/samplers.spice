* ============================================================================
* samplers.spice  sampler offsets and aperture
* ============================================================================
* setup.spice holds the differential data source Vdata (node data): a slow
* ramp up and down for the offsets, then edges stepped across the ck0 edge
* for the aperture.

.include setup.spice

Vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Clocks, the buffer driven by ring-like phases
* ----------------------------------------------------------------------------
Vph0 ph0 0 pulse(0 {vdd} {clock_delay}                  {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
Vph2 ph2 0 pulse(0 {vdd} {clock_delay + clock_period / 4}   {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
Vph4 ph4 0 pulse(0 {vdd} {clock_delay + clock_period / 2}   {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
Vph6 ph6 0 pulse(0 {vdd} {clock_delay + 3 * clock_period / 4} {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
Xckbuf ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd 0 clock_buffer

* detector, divider and demux clock loads with wire
Cl_ck0   ck0   0 60f
Cl_ck90  ck90  0 45f
Cl_ck180 ck180 0 60f
Cl_ck270 ck270 0 45f

* ----------------------------------------------------------------------------
* Data, from the summer's common mode through its 600 ohm loads
* ----------------------------------------------------------------------------
Bsrc_p src_p 0 v = sum_cm + v(data) / 2
Bsrc_n src_n 0 v = sum_cm - v(data) / 2
Rsrc_p src_p sum_p 600
Rsrc_n src_n sum_n 600
Cw_sum_p sum_p 0 15f
Cw_sum_n sum_n 0 15f

* ----------------------------------------------------------------------------
* Samplers, and the monitor at mid code as a load
* ----------------------------------------------------------------------------
Xd0   sum_p sum_n ck0   d0 d0_b vdd 0 sampler
Xe0   sum_p sum_n ck90  e0 e0_b vdd 0 sampler
Xd1   sum_p sum_n ck180 d1 d1_b vdd 0 sampler
Xe1   sum_p sum_n ck270 e1 e1_b vdd 0 sampler
Xmon  sum_p sum_n ck0 0 0 0 0 0 vdd m m_b vdd 0 monitor
Cw_d0 d0 0 5f
Cw_e0 e0 0 5f
Cw_d1 d1 0 5f
Cw_e1 e1 0 5f
Cw_m  m  0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 5p $&samplers_stop 0 10p
wrdata samplers_wave v(ck0) v(ck90) v(ck180) v(ck270) v(sum_p) v(sum_n)
+ v(d0) v(e0) v(d1) v(e1) v(m)
quit
.endc
.end
