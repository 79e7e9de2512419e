* ============================================================================
* monitor_current.spice  monitor supply current and clock load
* ============================================================================

* Run in a folder holding header.spice. The code sits at 32 and the input
* alternates by 100 mV every clock, so q toggles on every rising edge.

.include header.spice
.include ../../spice/monitor.spice

.param tclk=1.33333n td0=0.5n vcm=1.5 vd=0.1

Vdd   vdd    0      {vdd}
Vclk  clk_s  0      pulse(0 {vdd} {td0} 35p 35p {tclk/2-35p} {tclk})
Rclk  clk_s  clk    100
Vinp  inp_s  0      pulse({vcm-vd/2} {vcm+vd/2} {td0+0.75*tclk-20p} 40p 40p {tclk-40p} {2*tclk})
Vinn  inn_s  0      pulse({vcm+vd/2} {vcm-vd/2} {td0+0.75*tclk-20p} 40p 40p {tclk-40p} {2*tclk})
Rinp  inp_s  in_p   600
Rinn  inn_s  in_n   600
Vlow  low    0      0
Vhigh high   0      {vdd}

X1    in_p   in_n   clk    low low low low low high q q_b vdd 0 monitor

Cq    q      0      10f
Cqb   q_b    0      10f

.control
set num_threads=1
tran 5p 12n
let half = v(vdd)[0]/2
meas tran rise_s trig v(clk) val=$&half rise=4 targ v(q) val=$&half rise=1 td=4.4n
meas tran fall_s trig v(clk) val=$&half rise=5 targ v(q) val=$&half fall=1 td=5.7n
meas tran qclk_c integ i(vclk) from=4.45n to=4.9n
meas tran iavg_a avg i(vdd) from=3.1667n to=11.1667n
let clk_to_q_rise_ps = rise_s*1e12
let clk_to_q_fall_ps = fall_s*1e12
let clk_cap_ff = -qclk_c/v(vdd)[0]*1e15
let supply_ua = -iavg_a*1e6
print clk_to_q_rise_ps clk_to_q_fall_ps clk_cap_ff supply_ua
.endc

.end
