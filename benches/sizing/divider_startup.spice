* ============================================================================
* divider_startup.spice  divider start-up, output phases and current
* ============================================================================
* Run in a folder holding header.spice and a link spice/ to the repository's
* spice folder.

.include header.spice
.include spice/divider.spice

* ----------------------------------------------------------------------------
* Stimulus and loads
* ----------------------------------------------------------------------------
* clk rises through half supply at 0.5 ns + k * 1.3333 ns
Vdd   vdd  0    pwl(0 {vdd} 1 {vdd})
Vclk  clks 0    pulse(0 {vdd} 0.4825n 35p 35p 0.631667n 1.333333n)
Rclk  clks clk  100

Xdut  clk div2 div4 word_clk vdd 0 divider

* five demux clock pairs plus wire
Cd2   div2 0    40f
Cd4   div4 0    40f
Cwc   word_clk 0 10f

.control
set num_threads=1
set width=200

op
let vs = v(vdd)
set vsup = "$&vs"
let vh = vs/2
set vhalf = "$&vh"
destroy all

* ----------------------------------------------------------------------------
* Start from the operating point, clock low
* ----------------------------------------------------------------------------
tran 5p 45n
let q0_start = v(xdut.q0)[0]
let q1_start = v(xdut.q1)[0]
let q2_start = v(xdut.q2)[0]
echo "start_q0 $&q0_start start_q1 $&q1_start start_q2 $&q2_start"
meas tran first_div2 when v(div2)=$vhalf cross=1
meas tran first_word when v(word_clk)=$vhalf cross=1
meas tran sixth_word when v(word_clk)=$vhalf cross=6

* phases after 20 ns, against the clk edge that starts each one
meas tran t2r when v(div2)=$vhalf rise=1 from=20n
meas tran t2f when v(div2)=$vhalf fall=1 from=20n
meas tran t4r when v(div4)=$vhalf rise=1 from=20n
meas tran t4f when v(div4)=$vhalf fall=1 from=20n
meas tran twr when v(word_clk)=$vhalf rise=1 from=20n
meas tran twf when v(word_clk)=$vhalf fall=1 from=20n
let twindow = twr - 1.5e-9
meas tran t4f_before when v(div4)=$vhalf fall=1 from=$&twindow
let tclk = 1.3333e-9
let d2r = (t2r - 0.5e-9 - floor((t2r - 0.5e-9)/tclk)*tclk)*1e12
let d2f = (t2f - 0.5e-9 - floor((t2f - 0.5e-9)/tclk)*tclk)*1e12
let d4r = (t4r - 0.5e-9 - floor((t4r - 0.5e-9)/tclk)*tclk)*1e12
let d4f = (t4f - 0.5e-9 - floor((t4f - 0.5e-9)/tclk)*tclk)*1e12
let wr_after_d4f = (twr - t4f_before)*1e12
echo "clk_to_div2_rise_ps $&d2r clk_to_div2_fall_ps $&d2f"
echo "clk_to_div4_rise_ps $&d4r clk_to_div4_fall_ps $&d4f"
echo "div4_fall_to_word_rise_ps $&wr_after_d4f"

* div4 must move on the clk edge that drops div2
let tbefore = t4r - 300e-12
let tafter = t4r + 300e-12
meas tran div2_before_d4r find v(div2) at=$&tbefore
meas tran div2_after_d4r find v(div2) at=$&tafter
echo "div2 around a rising div4: $&div2_before_d4r to $&div2_after_d4r"

* disturbance of div4 at the clk edge inside each of its half periods
let tlow = t4f + 0.3e-9
let tlow_end = t4f + 2.3e-9
let thigh = t4r + 0.3e-9
let thigh_end = t4r + 2.3e-9
meas tran div4_low_max max v(div4) from=$&tlow to=$&tlow_end
meas tran div4_high_min min v(div4) from=$&thigh to=$&thigh_end

* periods and current over two word periods
meas tran p2 trig v(div2) val=$vhalf rise=10 targ v(div2) val=$vhalf rise=11
meas tran p4 trig v(div4) val=$vhalf rise=5 targ v(div4) val=$vhalf rise=6
meas tran p8 trig v(word_clk) val=$vhalf rise=2 targ v(word_clk) val=$vhalf rise=3
meas tran iavg avg i(vdd) from=21.8333n to=43.1661n
let i_ua = -iavg*1e6
let p2ps = p2*1e12
let p4ps = p4*1e12
let p8ps = p8*1e12
echo "period_div2_ps $&p2ps period_div4_ps $&p4ps period_word_ps $&p8ps"
echo "current_ua $&i_ua"
destroy all

* ----------------------------------------------------------------------------
* Power-up ramp with the clock running
* ----------------------------------------------------------------------------
alter @vdd[pwl] = [ 0 0 20n $vsup 1 $vsup ]
tran 5p 60n
meas tran first_div2 when v(div2)=$vhalf cross=1 from=20n
meas tran first_word when v(word_clk)=$vhalf cross=1 from=20n
meas tran p8 trig v(word_clk) val=$vhalf rise=2 targ v(word_clk) val=$vhalf rise=3
let p8ps = p8*1e12
echo "ramp: period_word_ps $&p8ps"
.endc
.end
