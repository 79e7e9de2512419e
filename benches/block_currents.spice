DATCOR block supply currents from the real bias
* ============================================================================
* block_currents.spice  analog block supply currents at their operating point
* ============================================================================

.param clock_period = 1.3333n
.param stop_time    = 22n
.csparam stop_time = {stop_time}

* ----------------------------------------------------------------------------
* Supply, one meter a block
* ----------------------------------------------------------------------------

Vdd        vdd  0         {vdd}
Vi_bias    vdd  vdd_bias  0
Vi_plate   vdd  vdd_plate 0
Vi_preamp  vdd  vdd_pre   0
Vi_hys     vdd  vdd_hys   0
Vi_lin     vdd  vdd_lin   0
Vi_sum     vdd  vdd_sum   0
Vi_d0      vdd  vdd_d0    0
Vi_e0      vdd  vdd_e0    0
Vi_d1      vdd  vdd_d1    0
Vi_e1      vdd  vdd_e1    0
Vi_mon     vdd  vdd_mon   0
Vi_ring    vdd  vdd_ring  0
Vi_ckbuf   vdd  vdd_ckbuf 0
Vi_bbpd    vdd  vdd_bbpd  0
Vi_div     vdd  vdd_div   0

* ----------------------------------------------------------------------------
* Front end, plates at rest
* ----------------------------------------------------------------------------

* The three stages of the dual-path core are placed as separate cells, wired
* as in the core, so that each gets its own meter. Extraction adds only
* capacitance, so their operating points are those of the drawn core.
Xbias    vdd_bias 0 nbias_cml nbias_hys nbias_ring                  bias
Xplate   plate_p plate_n vdd_plate 0                                plate_bias
Xpreamp  plate_p plate_n pre_p pre_n nbias_cml vdd_pre 0            preamp
Xhyst    pre_p pre_n hys_p hys_n nbias_hys vdd_hys 0                hysteresis
Xlinear  pre_p pre_n lin_p lin_n nbias_cml vdd_lin 0                linear
Xsummer  hys_p hys_n lin_p lin_n sum_p sum_n nbias_cml vdd_sum 0    summer
Cw_pre_p pre_p 0 10f
Cw_pre_n pre_n 0 10f
Cw_sum_p sum_p 0 15f
Cw_sum_n sum_n 0 15f

* ----------------------------------------------------------------------------
* Sampler input, 1100 data at the summer's common mode
* ----------------------------------------------------------------------------

* The plates carry no data here, so the samplers are fed from the summer's
* own common mode through its 600 ohm loads, 150 mV each way, and every
* sampler's decision changes from cycle to cycle.
Vdata    data 0 pulse(-0.15 0.15 0.3n 50p 50p {clock_period - 50p} {2 * clock_period})
Bsrc_p   src_p 0 v = (v(sum_p) + v(sum_n)) / 2 + v(data) / 2
Bsrc_n   src_n 0 v = (v(sum_p) + v(sum_n)) / 2 - v(data) / 2
Rsrc_p   src_p in_p 600
Rsrc_n   src_n in_n 600
Cw_in_p  in_p 0 15f
Cw_in_n  in_n 0 15f

* ----------------------------------------------------------------------------
* Ring at band 16, fine 100, integ 32, up and dn low
* ----------------------------------------------------------------------------

Vhigh    high 0 {vdd}
Xring    0 0 0 0 high  0 0 high 0 0 high high 0  0 0 0 0 0 high  0 0 nbias_ring
+        ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0                 ring
Xckbuf   ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd_ckbuf 0           clock_buffer
.ic v(ph0)=0 v(ph4)={vdd}

* ----------------------------------------------------------------------------
* Clocked blocks with the lane's loads
* ----------------------------------------------------------------------------

Xd0      in_p in_n ck0   d0 d0_b vdd_d0 0                           sampler
Xe0      in_p in_n ck90  e0 e0_b vdd_e0 0                           sampler
Xd1      in_p in_n ck180 d1 d1_b vdd_d1 0                           sampler
Xe1      in_p in_n ck270 e1 e1_b vdd_e1 0                           sampler
Xmon     in_p in_n ck0 0 0 0 0 0 high m m_b vdd_mon 0               monitor
Xbbpd    d0 e0 d1 e1 ck0 high up dn vdd_bbpd 0                      bbpd
Xdiv     ck0 div2 div4 word_clk vdd_div 0                           divider

* Demultiplexers as clock and data loads, on the main supply
Xdmx_d0  d0 ck180 div2 div4 d0q0 d0q1 d0q2 d0q3 vdd 0               demux
Xdmx_d1  d1 ck0   div2 div4 d1q0 d1q1 d1q2 d1q3 vdd 0               demux
Xdmx_e0  e0 ck270 div2 div4 e0q0 e0q1 e0q2 e0q3 vdd 0               demux
Xdmx_e1  e1 ck90  div2 div4 e1q0 e1q1 e1q2 e1q3 vdd 0               demux
Xdmx_m   m  ck180 div2 div4 mq0 mq1 mq2 mq3 vdd 0                   demux

Cw_ck0   ck0   0 20f
Cw_ck90  ck90  0 20f
Cw_ck180 ck180 0 20f
Cw_ck270 ck270 0 20f
Cw_d0    d0    0 5f
Cw_e0    e0    0 5f
Cw_d1    d1    0 5f
Cw_e1    e1    0 5f
Cw_m     m     0 5f
Cw_up    up    0 10f
Cw_dn    dn    0 10f
Cw_div2  div2  0 30f
Cw_div4  div4  0 30f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Static blocks at the operating point
* ----------------------------------------------------------------------------

op
let bias_ma       = i(vi_bias) * 1e3
let plate_bias_ma = i(vi_plate) * 1e3
let preamp_ma     = i(vi_preamp) * 1e3
let hysteresis_ma = i(vi_hys) * 1e3
let linear_ma     = i(vi_lin) * 1e3
let summer_ma     = i(vi_sum) * 1e3
echo bias_ma = $&bias_ma
echo plate_bias_ma = $&plate_bias_ma
echo preamp_ma = $&preamp_ma
echo hysteresis_ma = $&hysteresis_ma
echo linear_ma = $&linear_ma
echo summer_ma = $&summer_ma

* ----------------------------------------------------------------------------
* Clocked blocks over eight ck0 periods
* ----------------------------------------------------------------------------

tran 20p $&stop_time 0 20p
let half = v(vdd)[0] / 2

* Eight periods of ck0 make one whole divider cycle, read after three to let
* the ring settle from its start. A ring that does not run leaves these
* defaults, which fail every row.
let window_start = 0
let window_stop = 0
meas tran window_start when v(ck0)=$&half rise=4
meas tran window_stop when v(ck0)=$&half rise=12
let ring_mhz = 8e-6 / (window_stop - window_start)
echo ring_mhz = $&ring_mhz

let d0_ma = 1e3
let e0_ma = 1e3
let d1_ma = 1e3
let e1_ma = 1e3
let monitor_ma = 1e3
let ring_ma = 1e3
let clock_buffer_ma = 1e3
let bbpd_ma = 1e3
let divider_ma = 1e3
meas tran d0_amps avg i(vi_d0) from=$&window_start to=$&window_stop
meas tran e0_amps avg i(vi_e0) from=$&window_start to=$&window_stop
meas tran d1_amps avg i(vi_d1) from=$&window_start to=$&window_stop
meas tran e1_amps avg i(vi_e1) from=$&window_start to=$&window_stop
meas tran monitor_amps avg i(vi_mon) from=$&window_start to=$&window_stop
meas tran ring_amps avg i(vi_ring) from=$&window_start to=$&window_stop
meas tran clock_buffer_amps avg i(vi_ckbuf) from=$&window_start to=$&window_stop
meas tran bbpd_amps avg i(vi_bbpd) from=$&window_start to=$&window_stop
meas tran divider_amps avg i(vi_div) from=$&window_start to=$&window_stop
if window_stop > window_start
  let d0_ma = d0_amps * 1e3
  let e0_ma = e0_amps * 1e3
  let d1_ma = d1_amps * 1e3
  let e1_ma = e1_amps * 1e3
  let monitor_ma = monitor_amps * 1e3
  let ring_ma = ring_amps * 1e3
  let clock_buffer_ma = clock_buffer_amps * 1e3
  let bbpd_ma = bbpd_amps * 1e3
  let divider_ma = divider_amps * 1e3
end

* worst of the four samplers
let sampler_ma = d0_ma
if e0_ma > sampler_ma
  let sampler_ma = e0_ma
end
if d1_ma > sampler_ma
  let sampler_ma = d1_ma
end
if e1_ma > sampler_ma
  let sampler_ma = e1_ma
end

echo d0_ma = $&d0_ma
echo e0_ma = $&e0_ma
echo d1_ma = $&d1_ma
echo e1_ma = $&e1_ma
echo sampler_ma = $&sampler_ma
echo monitor_ma = $&monitor_ma
echo ring_ma = $&ring_ma
echo clock_buffer_ma = $&clock_buffer_ma
echo bbpd_ma = $&bbpd_ma
echo divider_ma = $&divider_ma
.endc
.end
