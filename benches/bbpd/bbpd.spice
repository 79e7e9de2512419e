* ============================================================================
* bbpd.spice  phase detector behind four samplers, vote run
* ============================================================================
* setup.spice (written by bbpd.py) holds the header, the cells, the clock
* start and skew, the summer-like source, pd_en and the stop time.

.include setup.spice
.options klu

Vvdd   vdd     0  {vdd}
Vvpd   vdd_pd  0  {vdd}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* Two buffers from the same phase sources. The detector's set is on time and
* the samplers' set lags it by tskew, so every sample reaches the detector
* tskew later than the samplers alone would deliver it.
Vph0d  ph0d_s  0  pulse(0 {vdd} {tclk}            {tedge} {tedge} {tper/2-tedge} {tper})
Vph2d  ph2d_s  0  pulse(0 {vdd} {tclk+tper/4}     {tedge} {tedge} {tper/2-tedge} {tper})
Vph4d  ph4d_s  0  pulse(0 {vdd} {tclk+tper/2}     {tedge} {tedge} {tper/2-tedge} {tper})
Vph6d  ph6d_s  0  pulse(0 {vdd} {tclk+3*tper/4}   {tedge} {tedge} {tper/2-tedge} {tper})
Vph0s  ph0s_s  0  pulse(0 {vdd} {tclk+tskew}          {tedge} {tedge} {tper/2-tedge} {tper})
Vph2s  ph2s_s  0  pulse(0 {vdd} {tclk+tskew+tper/4}   {tedge} {tedge} {tper/2-tedge} {tper})
Vph4s  ph4s_s  0  pulse(0 {vdd} {tclk+tskew+tper/2}   {tedge} {tedge} {tper/2-tedge} {tper})
Vph6s  ph6s_s  0  pulse(0 {vdd} {tclk+tskew+3*tper/4} {tedge} {tedge} {tper/2-tedge} {tper})

* ring stage output resistance
Rph0d  ph0d_s  ph0d  2k
Rph2d  ph2d_s  ph2d  2k
Rph4d  ph4d_s  ph4d  2k
Rph6d  ph6d_s  ph6d  2k
Rph0s  ph0s_s  ph0s  2k
Rph2s  ph2s_s  ph2s  2k
Rph4s  ph4s_s  ph4s  2k
Rph6s  ph6s_s  ph6s  2k

Xckd   ph0d ph2d ph4d ph6d  clk  ck90d ck180d ck270d  vdd 0 clock_buffer
Xcks   ph0s ph2s ph4s ph6s  ck0  ck90  ck180  ck270   vdd 0 clock_buffer

* rest of each clock's load in the lane: demux, divider and wire
Clclk    clk     0  40f
Clck90d  ck90d   0  50f
Clck180d ck180d  0  50f
Clck270d ck270d  0  50f
Clck0    ck0     0  40f
Clck90   ck90    0  40f
Clck180  ck180   0  40f
Clck270  ck270   0  40f

* ----------------------------------------------------------------------------
* Summer-like source and samplers
* ----------------------------------------------------------------------------
* The summer's 600 ohm loads, its pair drains and 30 um of bus
Rsum_p  src_p  sum_p  600
Rsum_n  src_n  sum_n  600
Csum_p  sum_p  0      15f
Csum_n  sum_n  0      15f

Xd0    sum_p sum_n ck0   d0  d0_b  vdd 0 sampler
Xe0    sum_p sum_n ck90  e0  e0_b  vdd 0 sampler
Xd1    sum_p sum_n ck180 d1  d1_b  vdd 0 sampler
Xe1    sum_p sum_n ck270 e1  e1_b  vdd 0 sampler

* the monitor's input pair and clock are the sampler's
Xmon   sum_p sum_n ck0   mon mon_b vdd 0 sampler

* demux inputs and wire
Cld0   d0    0  10f
Cld0b  d0_b  0  10f
Cle0   e0    0  10f
Cle0b  e0_b  0  10f
Cld1   d1    0  10f
Cld1b  d1_b  0  10f
Cle1   e1    0  10f
Cle1b  e1_b  0  10f
Clm    mon   0  10f
Clmb   mon_b 0  10f

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
Ren    pd_en_s pd_en 1k
Xdut   d0 e0 d1 e1 clk pd_en up dn vdd_pd 0 bbpd

* proportional switch gates of the ring
Clup   up    0  10f
Cldn   dn    0  10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 20p $&bench_stop
wrdata waves v(clk) v(ck90d) v(ck180d) v(ck270d) v(ck0) v(ck90) v(ck180) v(ck270)
+ v(d0) v(e0) v(d1) v(e1) v(up) v(dn) v(pd_en) i(vvpd)
quit
.endc
.end
