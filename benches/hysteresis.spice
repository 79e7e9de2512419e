DATCOR hysteresis window and centre at the core input
* ============================================================================
* hysteresis.spice  hysteresis window and centre at the core input
* ============================================================================

.param ramp_peak = 0.15
.param hold      = 20n
.param ramp_time = 300n
.param rise_at   = {hold}
.param high_at   = {hold + ramp_time}
.param fall_at   = {2 * hold + ramp_time}
.param low_at    = {2 * hold + 2 * ramp_time}
.param stop_at   = {3 * hold + 2 * ramp_time}
.csparam rise_at = {rise_at}
.csparam high_at = {high_at}
.csparam fall_at = {fall_at}
.csparam low_at  = {low_at}
.csparam stop_at = {stop_at}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd    vdd   0 {vdd}
Xbias  vdd 0 nbias_cml nbias_hys nbias_ring                  bias
Cring  nbias_ring 0 2p

* ----------------------------------------------------------------------------
* Preamp output common mode
* ----------------------------------------------------------------------------

Xplate plate_p plate_n vdd 0                                 plate_bias
Xref   plate_p plate_n ref_p ref_n nbias_cml vdd 0           preamp
Cref_p ref_p 0 10f
Cref_n ref_n 0 10f

* ----------------------------------------------------------------------------
* Differential ramps, low hold first so the stage starts in a known state
* ----------------------------------------------------------------------------

* 1 mV/ns, which keeps the Rdeg-Cdeg current (0.75 ns) under 1 mV of input
Vramp  ramp 0 pwl(0 {-ramp_peak} {rise_at} {-ramp_peak} {high_at} {ramp_peak}
+                 {fall_at} {ramp_peak} {low_at} {-ramp_peak} {stop_at} {-ramp_peak})
Bsrc_p src_p 0 v = (v(ref_p) + v(ref_n)) / 2 + v(ramp) / 2
Bsrc_n src_n 0 v = (v(ref_p) + v(ref_n)) / 2 - v(ramp) / 2

* the preamp's output resistance, half-circuit
Rsrc_p src_p in_p 390
Rsrc_n src_n in_n 390

* ----------------------------------------------------------------------------
* Core with its lane loads
* ----------------------------------------------------------------------------

Xcore  in_p in_n sum_p sum_n nbias_hys nbias_cml vdd 0       dualpath_core
Cw_p   in_p  0 10f
Cw_n   in_n  0 10f
Cs_p   sum_p 0 15f
Cs_n   sum_n 0 15f

* samplers idle in precharge
Xd0    sum_p sum_n 0 d0 d0_b vdd 0                           sampler
Xe0    sum_p sum_n 0 e0 e0_b vdd 0                           sampler
Xd1    sum_p sum_n 0 d1 d1_b vdd 0                           sampler
Xe1    sum_p sum_n 0 e1 e1_b vdd 0                           sampler
Xmon   sum_p sum_n 0 0 0 0 0 0 vdd m m_b vdd 0               monitor

.control
set num_threads=1
tran 0.5n $&stop_at 0 1n

let vout = v(xcore.hys_p) - v(xcore.hys_n)
let vin  = v(in_p) - v(in_n)

* Both defaults sit at +1 V, so a lost flip fails the window and the centre.
let upper = 1
let lower = 1
meas tran upper find vin when vout=0 rise=1 td=$&rise_at
meas tran lower find vin when vout=0 fall=1 td=$&fall_at

* state held after each ramp
meas tran high_level find vout at=$&fall_at
meas tran low_level  find vout at=$&stop_at

let window_mv = (upper - lower) * 1e3
let centre_mv = (upper + lower) / 2 * 1e3
if high_level < 0.1 or low_level > -0.1
  let window_mv = 0
  let centre_mv = 1e3
end
echo window_mv = $&window_mv
echo centre_mv = $&centre_mv
.endc
.end
