* ============================================================================
* bbpd_input_cap.spice  input charge of the phase detector pins
* ============================================================================
* Run in a folder holding header.spice and a link spice/ to the repository's
* spice folder. Each pin in turn gets one rising edge (1 kohm and 40 ps for
* data, 100 ohm and 35 ps for clocks) while the others sit low, and then
* again while they sit high. The charge drawn over the edge, divided by the
* supply, is the effective input capacitance.

.include header.spice
.include spice/bbpd.spice

Vdd     vdd      0      {vdd}
Vd0     d0_s     0      pulse(0 0 0.5n 40p 40p 5n 10n)
Rd0     d0_s     d0     1k
Ve0     e0_s     0      pulse(0 0 0.5n 40p 40p 5n 10n)
Re0     e0_s     e0     1k
Vd1     d1_s     0      pulse(0 0 0.5n 40p 40p 5n 10n)
Rd1     d1_s     d1     1k
Ve1     e1_s     0      pulse(0 0 0.5n 40p 40p 5n 10n)
Re1     e1_s     e1     1k
Vpd_en  pd_en_s  0      pulse(0 0 0.5n 40p 40p 5n 10n)
Rpd_en  pd_en_s  pd_en  1k
Vclk    clk_s    0      pulse(0 0 0.5n 35p 35p 5n 10n)
Rclk    clk_s    clk    100

Xdut  d0 e0 d1 e1 clk pd_en up dn vdd 0 bbpd
Cup     up       0      10f
Cdn     dn       0      10f

.control
set num_threads=1
set width=200

op
let vs = v(vdd)
set vsup = "$&vs"
destroy all

echo "pin  others  cap_ff"
foreach level 0 1
  let vrest = $level*$vsup

  * d0
  alter @vd0[pulse] = [ 0 $vsup 0.5n 40p 40p 5n 10n ]
  alter @ve0[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vd1[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @ve1[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vpd_en[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vclk[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  tran 1p 1.5n
  meas tran charge integ i(vd0) from=0.45n to=1.4n
  let cap_ff = -charge/$vsup*1e15
  echo "d0  $level  $&cap_ff"
  destroy all

  * e0
  alter @vd0[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @ve0[pulse] = [ 0 $vsup 0.5n 40p 40p 5n 10n ]
  alter @vd1[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @ve1[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vpd_en[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vclk[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  tran 1p 1.5n
  meas tran charge integ i(ve0) from=0.45n to=1.4n
  let cap_ff = -charge/$vsup*1e15
  echo "e0  $level  $&cap_ff"
  destroy all

  * d1
  alter @vd0[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @ve0[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vd1[pulse] = [ 0 $vsup 0.5n 40p 40p 5n 10n ]
  alter @ve1[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vpd_en[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vclk[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  tran 1p 1.5n
  meas tran charge integ i(vd1) from=0.45n to=1.4n
  let cap_ff = -charge/$vsup*1e15
  echo "d1  $level  $&cap_ff"
  destroy all

  * e1
  alter @vd0[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @ve0[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vd1[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @ve1[pulse] = [ 0 $vsup 0.5n 40p 40p 5n 10n ]
  alter @vpd_en[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vclk[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  tran 1p 1.5n
  meas tran charge integ i(ve1) from=0.45n to=1.4n
  let cap_ff = -charge/$vsup*1e15
  echo "e1  $level  $&cap_ff"
  destroy all

  * pd_en
  alter @vd0[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @ve0[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vd1[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @ve1[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vpd_en[pulse] = [ 0 $vsup 0.5n 40p 40p 5n 10n ]
  alter @vclk[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  tran 1p 1.5n
  meas tran charge integ i(vpd_en) from=0.45n to=1.4n
  let cap_ff = -charge/$vsup*1e15
  echo "pd_en  $level  $&cap_ff"
  destroy all

  * clk
  alter @vd0[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @ve0[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vd1[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @ve1[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vpd_en[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vclk[pulse] = [ 0 $vsup 0.5n 35p 35p 5n 10n ]
  tran 1p 1.5n
  meas tran charge integ i(vclk) from=0.45n to=1.4n
  let cap_ff = -charge/$vsup*1e15
  echo "clk  $level  $&cap_ff"
  destroy all
end
.endc
.end
