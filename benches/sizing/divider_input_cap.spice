* ============================================================================
* divider_input_cap.spice  input charge of the divider clock pin
* ============================================================================
* Run in a folder holding header.spice and a link spice/ to the repository's
* spice folder. clk gets one rising edge through 100 ohm with a 35 ps edge.
* The charge drawn over the edge, divided by the supply, is the effective
* input capacitance.

.include header.spice
.include spice/divider.spice

Vdd     vdd      0      {vdd}
Vclk    clk_s    0      pulse(0 0 0.5n 35p 35p 5n 10n)
Rclk    clk_s    clk    100

Xdut  clk div2 div4 word_clk vdd 0 divider
Cd2     div2     0      40f
Cd4     div4     0      40f
Cwc     word_clk 0      10f

.control
set num_threads=1
set width=200

op
let vs = v(vdd)
set vsup = "$&vs"
destroy all

alter @vclk[pulse] = [ 0 $vsup 0.5n 35p 35p 5n 10n ]
tran 1p 1.5n
meas tran charge integ i(vclk) from=0.45n to=1.4n
let cap_ff = -charge/$vsup*1e15
echo "clk_cap_ff $&cap_ff"
.endc
.end
