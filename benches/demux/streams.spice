* ============================================================================
* streams.spice  samplers, divider and the five demultiplexers
* ============================================================================
* demux.py includes this after the header, the cells, the clock and input
* sources (ck0_s .. ck270_s, in_ps, in_ns) and the monitor code levels.

* ----------------------------------------------------------------------------
* Clocks and input, through their source impedances
* ----------------------------------------------------------------------------
* clock buffer output stage, about 50 ohm
Rck0    ck0_s   ck0    50
Rck90   ck90_s  ck90   50
Rck180  ck180_s ck180  50
Rck270  ck270_s ck270  50

* summer output, about 600 ohm
Rin_p   in_ps   in_p   600
Rin_n   in_ns   in_n   600

* ----------------------------------------------------------------------------
* Samplers and divider, wired as in the lane
* ----------------------------------------------------------------------------
Xd0   in_p in_n ck0   d0 d0_b vdd 0 sampler
Xe0   in_p in_n ck90  e0 e0_b vdd 0 sampler
Xd1   in_p in_n ck180 d1 d1_b vdd 0 sampler
Xe1   in_p in_n ck270 e1 e1_b vdd 0 sampler
Xmon  in_p in_n ck0 mon0 mon1 mon2 mon3 mon4 mon5 m m_b vdd 0 monitor
Xdiv  ck0 div2 div4 word_clk vdd 0 divider

* ----------------------------------------------------------------------------
* Demultiplexers, each stream retimed half a period after its sampler
* ----------------------------------------------------------------------------
Xdmx_d0  d0 ck180 div2 div4 d0q0 d0q1 d0q2 d0q3 vdd 0 demux
Xdmx_d1  d1 ck0   div2 div4 d1q0 d1q1 d1q2 d1q3 vdd 0 demux
Xdmx_e0  e0 ck270 div2 div4 e0q0 e0q1 e0q2 e0q3 vdd 0 demux
Xdmx_e1  e1 ck90  div2 div4 e1q0 e1q1 e1q2 e1q3 vdd 0 demux
Xdmx_m   m  ck180 div2 div4 mq0 mq1 mq2 mq3 vdd 0     demux

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* wires between blocks, as in the lane
Cw_in_p   in_p   0 15f
Cw_in_n   in_n   0 15f
Cw_ck0    ck0    0 20f
Cw_ck90   ck90   0 20f
Cw_ck180  ck180  0 20f
Cw_ck270  ck270  0 20f
Cw_d0     d0     0 5f
Cw_e0     e0     0 5f
Cw_d1     d1     0 5f
Cw_e1     e1     0 5f
Cw_m      m      0 5f
Cw_div2   div2   0 30f
Cw_div4   div4   0 30f

* phase detector inputs, which this bench leaves out
Cpd_ck0   ck0    0 5f
Cpd_d0    d0     0 3f
Cpd_e0    e0     0 3f
Cpd_d1    d1     0 3f
Cpd_e1    e1     0 3f

* logic inputs and wire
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
