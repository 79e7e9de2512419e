* ============================================================================
* lane.spice  receiver lane, plates to demux outputs
* ============================================================================
* The blocks come from their own files (signoff's netlist), so this file only
* wires them. It is not a listed cell.

.subckt lane plate_p plate_n
+ band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ integ0 integ1 integ2 integ3 integ4 integ5
+ mon0 mon1 mon2 mon3 mon4 mon5 pd_en
+ d0q0 d0q1 d0q2 d0q3 d1q0 d1q1 d1q2 d1q3
+ e0q0 e0q1 e0q2 e0q3 e1q0 e1q1 e1q2 e1q3
+ mq0 mq1 mq2 mq3 div2 div4 word_clk vdd vss

* ----------------------------------------------------------------------------
* Bias and front end
* ----------------------------------------------------------------------------
Xbias    vdd vss nbias_cml nbias_hys nbias_ring                bias
Xplate   plate_p plate_n vdd vss                               plate_bias
Xpreamp  plate_p plate_n pre_p pre_n nbias_cml vdd vss         preamp
Xcore    pre_p pre_n sum_p sum_n nbias_hys nbias_cml vdd vss   dualpath_core

* ----------------------------------------------------------------------------
* Samplers
* ----------------------------------------------------------------------------
Xd0   sum_p sum_n ck0   d0 d0_b vdd vss sampler
Xe0   sum_p sum_n ck90  e0 e0_b vdd vss sampler
Xd1   sum_p sum_n ck180 d1 d1_b vdd vss sampler
Xe1   sum_p sum_n ck270 e1 e1_b vdd vss sampler
Xmon  sum_p sum_n ck0 mon0 mon1 mon2 mon3 mon4 mon5 m m_b vdd vss monitor

* ----------------------------------------------------------------------------
* Clock recovery
* ----------------------------------------------------------------------------
Xring  band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+      integ0 integ1 integ2 integ3 integ4 integ5 up dn nbias_ring
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss                 ring
Xckbuf ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd vss            clock_buffer
Xbbpd  d0 e0 d1 e1 ck0 pd_en up dn vdd vss                     bbpd
Xdiv   ck0 div2 div4 word_clk vdd vss                          divider

* ----------------------------------------------------------------------------
* Demultiplexers
* ----------------------------------------------------------------------------
* Each stream is retimed by the clock half a period from its own sampler.
Xdmx_d0  d0 ck180 div2 div4 d0q0 d0q1 d0q2 d0q3 vdd vss demux
Xdmx_d1  d1 ck0   div2 div4 d1q0 d1q1 d1q2 d1q3 vdd vss demux
Xdmx_e0  e0 ck270 div2 div4 e0q0 e0q1 e0q2 e0q3 vdd vss demux
Xdmx_e1  e1 ck90  div2 div4 e1q0 e1q1 e1q2 e1q3 vdd vss demux
Xdmx_m   m  ck180 div2 div4 mq0 mq1 mq2 mq3 vdd vss     demux

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
Cw_pre_p  pre_p  vss 10f
Cw_pre_n  pre_n  vss 10f
Cw_sum_p  sum_p  vss 15f
Cw_sum_n  sum_n  vss 15f
Cw_ck0    ck0    vss 20f
Cw_ck90   ck90   vss 20f
Cw_ck180  ck180  vss 20f
Cw_ck270  ck270  vss 20f
Cw_d0     d0     vss 5f
Cw_e0     e0     vss 5f
Cw_d1     d1     vss 5f
Cw_e1     e1     vss 5f
Cw_m      m      vss 5f
Cw_up     up     vss 10f
Cw_dn     dn     vss 10f
Cw_div2   div2   vss 30f
Cw_div4   div4   vss 30f
.ends lane
