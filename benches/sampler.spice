* ============================================================================
* sampler.spice  sampler resolution after the opposite decision
* ============================================================================
* setup.spice (written by sampler.py) holds the header, the cells, the
* summer's common mode at rest (sum_cm), the clock timing, the differential
* level source Vlevel (node level) and the stop time.

.include setup.spice
.options klu

Vvdd   vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Summer output as a source
* ----------------------------------------------------------------------------
* Each side is the summer's own load resistor (res_high_po, w 2.85, l 3.0,
* 600 ohm at tt) from a level at the summer's common mode, so the impedance
* follows corner and temperature. The pairs' drain resistance, which lowers
* the real output impedance, is left out.
Bsrc_p   src_p 0 v = sum_cm + v(level) / 2
Bsrc_n   src_n 0 v = sum_cm - v(level) / 2
XRsrc_p  src_p sum_p 0 sky130_fd_pr__res_high_po w=2.85 l=3.0
XRsrc_n  src_n sum_n 0 sky130_fd_pr__res_high_po w=2.85 l=3.0

* pair drains (10 fF) and the lane's bus (15 fF)
Cw_sum_p sum_p 0 25f
Cw_sum_n sum_n 0 25f

* ----------------------------------------------------------------------------
* Clock path
* ----------------------------------------------------------------------------
Vph0   ph0_s  0  pulse(0 {vdd} {tclk}            {tedge} {tedge} {tper/2-tedge} {tper})
Vph2   ph2_s  0  pulse(0 {vdd} {tclk+tper/4}     {tedge} {tedge} {tper/2-tedge} {tper})
Vph4   ph4_s  0  pulse(0 {vdd} {tclk+tper/2}     {tedge} {tedge} {tper/2-tedge} {tper})
Vph6   ph6_s  0  pulse(0 {vdd} {tclk+3*tper/4}   {tedge} {tedge} {tper/2-tedge} {tper})

* ring stage output resistance
Rph0   ph0_s  ph0  2k
Rph2   ph2_s  ph2  2k
Rph4   ph4_s  ph4  2k
Rph6   ph6_s  ph6  2k

Xckbuf ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd 0 clock_buffer

* ----------------------------------------------------------------------------
* Samplers and monitor, with the lane's loads
* ----------------------------------------------------------------------------
Xd0    sum_p sum_n ck0   d0 d0_b vdd 0 sampler
Xe0    sum_p sum_n ck90  e0 e0_b vdd 0 sampler
Xd1    sum_p sum_n ck180 d1 d1_b vdd 0 sampler
Xe1    sum_p sum_n ck270 e1 e1_b vdd 0 sampler
Xmon   sum_p sum_n ck0 mon0 mon1 mon2 mon3 mon4 mon5 m m_b vdd 0 monitor

* Each SR latch starts at 0, as the first strong level asks, because the
* operating point cannot choose a state of a latch on its own.
.nodeset v(d0)=0 v(d0_b)={vdd} v(e0)=0 v(e0_b)={vdd} v(d1)=0 v(d1_b)={vdd}
+ v(e1)=0 v(e1_b)={vdd} v(m)=0 v(m_b)={vdd}

Xbbpd  d0 e0 d1 e1 ck0 vdd up dn vdd 0                       bbpd
Xdiv   ck0 div2 div4 word_clk vdd 0                          divider
Xdmx_d0  d0 ck180 div2 div4 d0q0 d0q1 d0q2 d0q3 vdd 0 demux
Xdmx_d1  d1 ck0   div2 div4 d1q0 d1q1 d1q2 d1q3 vdd 0 demux
Xdmx_e0  e0 ck270 div2 div4 e0q0 e0q1 e0q2 e0q3 vdd 0 demux
Xdmx_e1  e1 ck90  div2 div4 e1q0 e1q1 e1q2 e1q3 vdd 0 demux
Xdmx_m   m  ck180 div2 div4 mq0 mq1 mq2 mq3 vdd 0     demux

* the lane's wire loads
Cw_ck0    ck0    0 20f
Cw_ck90   ck90   0 20f
Cw_ck180  ck180  0 20f
Cw_ck270  ck270  0 20f
Cw_d0     d0     0 5f
Cw_e0     e0     0 5f
Cw_d1     d1     0 5f
Cw_e1     e1     0 5f
Cw_m      m      0 5f
Cw_up     up     0 10f
Cw_dn     dn     0 10f
Cw_div2   div2   0 30f
Cw_div4   div4   0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 5p $&bench_stop 0 5p
wrdata waves v(ck0) v(ck90) v(ck180) v(ck270) v(sum_p) v(sum_n)
+ v(d0) v(d0_b) v(e0) v(e0_b) v(d1) v(d1_b) v(e1) v(e1_b) v(m) v(m_b)
quit
.endc
.end
