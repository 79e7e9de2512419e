* ============================================================================
* ring_clocks.spice  quadrature, duty, edges and current at the ck outputs
* ============================================================================
* Run in a folder holding header.spice. The second run adds 30 fF on ck0 to
* show how far its edges move.

.include ring_bench.spice

.control
set num_threads=1
foreach load0 40f 70f
  alterparam cload0 = $load0
  reset
  tran 2p 30n

  * period over 10 cycles
  meas tran ta when v(ck0)=0.9 rise=6
  meas tran tb when v(ck0)=0.9 rise=16
  let period = (tb-ta)/10
  let ui = period/2

  * edges of one cycle
  meas tran r0   when v(ck0)=0.9 rise=10
  meas tran r90  when v(ck90)=0.9 rise=1 td=$&r0
  meas tran r180 when v(ck180)=0.9 rise=1 td=$&r0
  meas tran r270 when v(ck270)=0.9 rise=1 td=$&r0
  meas tran r360 when v(ck0)=0.9 rise=11
  meas tran f0   when v(ck0)=0.9 fall=1 td=$&r0
  meas tran f90  when v(ck90)=0.9 fall=1 td=$&r90
  meas tran f180 when v(ck180)=0.9 fall=1 td=$&r180
  meas tran f270 when v(ck270)=0.9 fall=1 td=$&r270

  * quadrature error of each quarter, in UI
  let q1 = (r90-r0)/ui - 0.5
  let q2 = (r180-r90)/ui - 0.5
  let q3 = (r270-r180)/ui - 0.5
  let q4 = (r360-r270)/ui - 0.5

  * duty cycle
  let d0   = 100*(f0-r0)/period
  let d90  = 100*(f90-r90)/period
  let d180 = 100*(f180-r180)/period
  let d270 = 100*(f270-r270)/period

  * ck0 edges, 20 to 80%
  meas tran tr1 when v(ck0)=0.36 rise=10
  meas tran tr2 when v(ck0)=1.44 rise=10
  meas tran tf1 when v(ck0)=1.44 fall=10
  meas tran tf2 when v(ck0)=0.36 fall=10
  let rise_ps = (tr2-tr1)*1e12
  let fall_ps = (tf2-tf1)*1e12

  * supply currents
  meas tran iring avg i(Vdd) from=ta to=tb
  meas tran ibuf avg i(Vddb) from=ta to=tb
  let freq_mhz = 1e-6/period
  let ring_ma = -iring*1e3
  let buffer_ma = -ibuf*1e3
  let r0_ps = r0*1e12
  let f0_ps = f0*1e12

  echo load0 $load0 freq_mhz $&freq_mhz ring_ma $&ring_ma buffer_ma $&buffer_ma
  echo quadrature_ui $&q1 $&q2 $&q3 $&q4
  echo duty_pct $&d0 $&d90 $&d180 $&d270
  echo ck0_rise_ps $&rise_ps ck0_fall_ps $&fall_ps ck0_rise_at_ps $&r0_ps ck0_fall_at_ps $&f0_ps
  destroy all
end
.endc

.end
