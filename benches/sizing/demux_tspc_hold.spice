* ============================================================================
* demux_tspc_hold.spice  TSPC flop state with the clock stopped
* ============================================================================
* Run in a folder holding header.spice and a link spice/ to the repository's
* spice folder.

.include header.spice
.include spice/demux.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Two clk edges at 750 MHz, then clk high from 3 ns to 9 ns and low from
* 9.67 ns to 15.67 ns. Output qa is held high and qb low.
Vdd   vdd  0    {vdd}
Vck   cks  0    pwl(0 0  1n 0  1.035n {vdd}  1.667n {vdd}  1.702n 0  2.333n 0  2.368n {vdd}
+                9n {vdd}  9.035n 0  15.667n 0  15.702n {vdd}  17n {vdd})
Rck   cks  ck   100
Vd1   d1   0    0
Vd0   d0   0    {vdd}
Xa    d1   ck   qa   vdd 0 demux_tspc
Xb    d0   ck   qb   vdd 0 demux_tspc
Ca    qa   0    5f
Cb    qb   0    5f

.control
set num_threads=1
tran 2p 17n
let vs = v(vdd)
meas tran qa_high_start find v(qa) at=3n
meas tran qa_high_end   find v(qa) at=9n
meas tran qa_low_end    find v(qa) at=15.6n
meas tran qb_high_start find v(qb) at=3n
meas tran qb_high_end   find v(qb) at=9n
meas tran qb_low_end    find v(qb) at=15.6n
meas tran qa_after      find v(qa) at=16.9n
meas tran qb_after      find v(qb) at=16.9n
* dip of a high output at the rising clk
meas tran qa_dip min v(qa) from=2.2n to=2.9n
meas tran qa_dip2 min v(qa) from=15.5n to=16.5n
echo "supply $&vs"
.endc
.end
