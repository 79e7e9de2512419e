* ============================================================================
* sampler_delay.spice  sampler delay, resolve time and supply current
* ============================================================================

* Run in a folder holding header.spice. The data alternates every clock so q
* toggles on every rising edge, which is also the worst case for supply
* current. Edge 4 decides a one and edge 5 a zero.

.include header.spice
.include ../../spice/sampler.spice

.param tclk=1.33333n td0=0.5n vcm=1.5 vd=0.01

* ----------------------------------------------------------------------------
* Sources and loads
* ----------------------------------------------------------------------------

Vdd   vdd    0      {vdd}
Vclk  clk_s  0      pulse(0 {vdd} {td0} 35p 35p {tclk/2-35p} {tclk})
Rclk  clk_s  clk    100

* summer output, 600 ohm per side
Vinp  inp_s  0      pulse({vcm-vd/2} {vcm+vd/2} {td0+0.75*tclk-20p} 40p 40p {tclk-40p} {2*tclk})
Vinn  inn_s  0      pulse({vcm+vd/2} {vcm-vd/2} {td0+0.75*tclk-20p} 40p 40p {tclk-40p} {2*tclk})
Rinp  inp_s  in_p   600
Rinn  inn_s  in_n   600

X1    in_p   in_n   clk    q     q_b   vdd  0  sampler

* phase detector and demux inputs (5 fF) plus 5 fF of wire
Cq    q      0      10f
Cqb   q_b    0      10f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1
foreach amp 0.01 0.3
  alterparam vd = $amp
  reset
  tran 2p 12n
  let half = v(vdd)[0]/2
  let split_one = v(x1.sa_p) - v(x1.sa_n)
  let split_zero = v(x1.sa_n) - v(x1.sa_p)
  meas tran rise_s trig v(clk) val=$&half rise=4 targ v(q) val=$&half rise=1 td=4.4n
  meas tran fall_s trig v(clk) val=$&half rise=5 targ v(q) val=$&half fall=1 td=5.7n
  meas tran res1_s trig v(clk) val=$&half rise=4 targ split_one val=$&half rise=1 td=4.4n
  meas tran res0_s trig v(clk) val=$&half rise=5 targ split_zero val=$&half rise=1 td=5.7n
  meas tran qclk_c integ i(vclk) from=4.45n to=4.9n
  meas tran iavg_a avg i(vdd) from=3.1667n to=11.1667n
  let vd_mv = $amp*1000
  let clk_to_q_rise_ps = rise_s*1e12
  let clk_to_q_fall_ps = fall_s*1e12
  let resolve_one_ps = res1_s*1e12
  let resolve_zero_ps = res0_s*1e12
  let clk_cap_ff = -qclk_c/v(vdd)[0]*1e15
  let supply_ua = -iavg_a*1e6
  print vd_mv clk_to_q_rise_ps clk_to_q_fall_ps resolve_one_ps resolve_zero_ps clk_cap_ff supply_ua
  destroy all
end
.endc

.end
