* ============================================================================
* divider_buffer_delay.spice  output buffer delay table into 40 fF
* ============================================================================
* Run in a folder holding header.spice and a link spice/ to the repository's
* spice folder. Four chains share one input. Each is the flop output inverter
* (1.26/2.52 um) followed by a buffer of 1, 2, 3 or 4 times 1.26/2.52 um
* driving 40 fF.

.include header.spice
.include spice/divider.spice

Vdd   vdd  0    {vdd}
Vin   ins  0    pulse(0 {vdd} 0.4825n 35p 35p 0.631667n 1.333333n)
Rin   ins  in   100

* shaping stage, as the slave node that feeds the output inverter
Xsh   in   sa   vdd 0 divider_inv

* ----------------------------------------------------------------------------
* Chains
* ----------------------------------------------------------------------------
Xq1   sa   q1   vdd 0 divider_inv wn=1.26 wp=2.52
Xb1   q1   out1 vdd 0 divider_inv wn=1.26 wp=2.52
C1    out1 0    40f
Xq2   sa   q2   vdd 0 divider_inv wn=1.26 wp=2.52
Xb2   q2   out2 vdd 0 divider_inv wn=2.52 wp=5.04
C2    out2 0    40f
Xq3   sa   q3   vdd 0 divider_inv wn=1.26 wp=2.52
Xb3   q3   out3 vdd 0 divider_inv wn=3.78 wp=7.56
C3    out3 0    40f
Xq4   sa   q4   vdd 0 divider_inv wn=1.26 wp=2.52
Xb4   q4   out4 vdd 0 divider_inv wn=5.04 wp=10.08
C4    out4 0    40f

.control
set num_threads=1
set width=200

op
let vs = v(vdd)
set vsup = "$&vs"
let vh = vs/2
set vhalf = "$&vh"
let v20 = vs*0.2
set vlow = "$&v20"
let v80 = vs*0.8
set vhigh = "$&v80"
destroy all

tran 2p 4n

* delay from sa to the output, and output rise time 20 to 80 %
echo "buffer_wn_um  delay_rise_ps  delay_fall_ps  rise_ps  fall_ps"
foreach n 1 2 3 4
  meas tran dr trig v(sa) val=$vhalf rise=2 targ v(out$n) val=$vhalf rise=2
  meas tran df trig v(sa) val=$vhalf fall=2 targ v(out$n) val=$vhalf fall=2
  meas tran tr trig v(out$n) val=$vlow rise=2 targ v(out$n) val=$vhigh rise=2
  meas tran tf trig v(out$n) val=$vhigh fall=2 targ v(out$n) val=$vlow fall=2
  let wn = 1.26*$n
  let drps = dr*1e12
  let dfps = df*1e12
  let trps = tr*1e12
  let tfps = tf*1e12
  echo "$&wn  $&drps  $&dfps  $&trps  $&tfps"
end
.endc
.end
