* ============================================================================
* demux_input_cap.spice  input charge of the demux pins
* ============================================================================
* Run in a folder holding header.spice and a link spice/ to the repository's
* spice folder. Each pin in turn gets one rising edge (1 kohm and 40 ps for
* data, 100 ohm and 35 ps for clocks) while the others sit low, and then
* again while they sit high. The charge drawn over the edge, divided by the
* supply, is the effective input capacitance.

.include header.spice
.include spice/demux.spice

Vdd     vdd      0      {vdd}
Vd      d_s      0      pulse(0 0 0.5n 40p 40p 5n 10n)
Rd      d_s      d      1k
Vclk    clk_s    0      pulse(0 0 0.5n 35p 35p 5n 10n)
Rclk    clk_s    clk    100
Vdiv2   div2_s   0      pulse(0 0 0.5n 35p 35p 5n 10n)
Rdiv2   div2_s   div2   100
Vdiv4   div4_s   0      pulse(0 0 0.5n 35p 35p 5n 10n)
Rdiv4   div4_s   div4   100

Xdut  d clk div2 div4 q0 q1 q2 q3 vdd 0 demux
Cq0     q0       0      5f
Cq1     q1       0      5f
Cq2     q2       0      5f
Cq3     q3       0      5f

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

  * d
  alter @vd[pulse] = [ 0 $vsup 0.5n 40p 40p 5n 10n ]
  alter @vclk[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  alter @vdiv2[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  alter @vdiv4[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  tran 1p 1.5n
  meas tran charge integ i(vd) from=0.45n to=1.4n
  let cap_ff = -charge/$vsup*1e15
  echo "d  $level  $&cap_ff"
  destroy all

  * clk
  alter @vd[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vclk[pulse] = [ 0 $vsup 0.5n 35p 35p 5n 10n ]
  alter @vdiv2[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  alter @vdiv4[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  tran 1p 1.5n
  meas tran charge integ i(vclk) from=0.45n to=1.4n
  let cap_ff = -charge/$vsup*1e15
  echo "clk  $level  $&cap_ff"
  destroy all

  * div2
  alter @vd[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vclk[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  alter @vdiv2[pulse] = [ 0 $vsup 0.5n 35p 35p 5n 10n ]
  alter @vdiv4[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  tran 1p 1.5n
  meas tran charge integ i(vdiv2) from=0.45n to=1.4n
  let cap_ff = -charge/$vsup*1e15
  echo "div2  $level  $&cap_ff"
  destroy all

  * div4
  alter @vd[pulse] = [ $&vrest $&vrest 0.5n 40p 40p 5n 10n ]
  alter @vclk[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  alter @vdiv2[pulse] = [ $&vrest $&vrest 0.5n 35p 35p 5n 10n ]
  alter @vdiv4[pulse] = [ 0 $vsup 0.5n 35p 35p 5n 10n ]
  tran 1p 1.5n
  meas tran charge integ i(vdiv4) from=0.45n to=1.4n
  let cap_ff = -charge/$vsup*1e15
  echo "div4  $level  $&cap_ff"
  destroy all
end
.endc
.end
