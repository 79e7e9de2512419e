* ============================================================================
* demux_dff_timing.spice  TSPC flop clock-to-q, setup and hold sweeps
* ============================================================================
* Run in a folder holding header.spice and a link spice/ to the repository's
* spice folder. The flop inverts, so a captured 1 drives qb low.

.include header.spice
.include spice/demux.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* clk crosses half supply at 0.5 ns, 1.1667 ns (falling) and 1.8333 ns
Vdd   vdd  0    {vdd}
Vclk  clks 0    pulse(0 {vdd} 0.4825n 35p 35p 0.631667n 1.333333n)
Rclk  clks clk  100
Vdat  dats 0    pulse(0 {vdd} 1n 40p 40p 5n 10n)
Rdat  dats d    1k

Xdut  d    clk  qb   vdd 0 demux_tspc
Cq    qb   0    5f

.control
set num_threads=1
set width=200

* supply of the corner, kept as strings across destroy
op
let vs = v(vdd)
set vsup = "$&vs"
let vh = vs/2
set vhalf = "$&vh"
destroy all

* setup: data rises s before the test edge
echo "setup_ps  tcq_ps  qb_end_v (missed: no capture)"
foreach s 300 200 150 120 100 80 70 60 50 40 30 20 10 0 -10
  let tdat = 1.8333e-9 - $s*1e-12 - 20e-12
  alter @vdat[pulse] = [ 0 $vsup $&tdat 40p 40p 5n 10n ]
  tran 1p 2.6n
  meas tran qend find v(qb) at=2.59n

  * A flop that missed the edge has no clock-to-q to measure.
  if qend < $vhalf
    meas tran tcq trig v(clk) val=$vhalf rise=2 targ v(qb) val=$vhalf fall=1
    let tcqps = tcq*1e12
    echo "$s $&tcqps $&qend"
  else
    echo "$s missed $&qend"
  end

  destroy all
end

* hold: data rises early and falls h after the test edge
echo "hold_ps  qb_max_v  qb_end_v"
foreach h 100 60 40 30 20 10 0 -10 -20 -30 -40
  let tfall = 1.8333e-9 + $h*1e-12 - 20e-12
  let width = tfall - 1.0e-9 - 40e-12
  alter @vdat[pulse] = [ 0 $vsup 1.0n 40p 40p $&width 10n ]
  * A stop at 3.0 ns ends every run with a time step too small at the stop.
  tran 1p 3.2n
  meas tran qmax max v(qb) from=2.35n to=2.99n
  meas tran qend find v(qb) at=2.99n
  echo "$h $&qmax $&qend"

  destroy all
end

* clock-to-q and flop current at a full-rate toggle
alter @vdat[pulse] = [ 0 $vsup 1.1n 40p 40p 1.25n 2.666667n ]
tran 1p 13n
meas tran tcqr trig v(clk) val=$vhalf rise=5 targ v(qb) val=$vhalf rise=1 td=5.8n
meas tran tcqf trig v(clk) val=$vhalf rise=4 targ v(qb) val=$vhalf fall=1 td=4.45n
meas tran iavg avg i(vdd) from=4.5n to=12.5n
let tcqr_ps = tcqr*1e12
let tcqf_ps = tcqf*1e12
let i_ua = -iavg*1e6
echo "tcq_rise_ps $&tcqr_ps tcq_fall_ps $&tcqf_ps current_ua $&i_ua"

.endc
.end
