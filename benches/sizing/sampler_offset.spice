* ============================================================================
* sampler_offset.spice  sampler input offset over mismatch samples
* ============================================================================

* Run in a folder holding header.spice (benches/header.sh CORNER). Each sample
* ramps the input from -50 mV to +50 mV, 0.5 mV per clock, and takes the
* input at the clock edge before q first rises. Seeds 1 to 30 are fixed so
* the spread repeats. The printed mean holds about +4 mV of the latch's own
* hysteresis, because the ramp only rises.

.include header.spice
.param MC_MM_SWITCH=1
.include ../../spice/sampler.spice

.param tclk=1.33333n vcm=1.5 vspan=0.1 tramp=266.67n

Vdd   vdd    0      {vdd}
Vclk  clk_s  0      pulse(0 {vdd} 0.5n 35p 35p {tclk/2-35p} {tclk})
Rclk  clk_s  clk    100
Vinp  inp_s  0      pwl(0 {vcm-vspan/4} {tramp} {vcm+vspan/4})
Vinn  inn_s  0      pwl(0 {vcm+vspan/4} {tramp} {vcm-vspan/4})
Rinp  inp_s  in_p   600
Rinn  inn_s  in_n   600

X1    in_p   in_n   clk    q     q_b   vdd  0  sampler

Cq    q      0      10f
Cqb   q_b    0      10f

.control
set num_threads=1
save v(q) v(vdd)
set total = 0
set squares = 0
let run = 0
while run < 30
  let seed = run + 1
  setseed $&seed
  mc_source
  tran 10p 268n
  let half = v(vdd)[0]/2
  meas tran flip when v(q)=$&half rise=1 from=3n
  let edge = floor((flip - 0.5n)/1.33333n)*1.33333n + 0.5n
  let offset_mv = (-0.05 + 0.1*edge/266.67n)*1000
  print seed offset_mv
  let sum_new = $total + offset_mv
  let sq_new = $squares + offset_mv^2
  set total = "$&sum_new"
  set squares = "$&sq_new"
  destroy all
  let run = run + 1
end
let mean_mv = $total/30
let sigma_mv = sqrt(($squares - 30*mean_mv^2)/29)
print mean_mv sigma_mv
.endc

.end
