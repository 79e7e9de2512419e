DATCOR front end offset loop, window centre and preamp response
* ============================================================================
* frontend.spice  offset loop pull-in, centre and preamp response
* ============================================================================

.param settle_end = 6u
.param plate_peak = 0.04
.param ramp_time  = 120n
.param hold       = 20n
.csparam settle_end = {settle_end}
.csparam ramp_time  = {ramp_time}
.csparam hold       = {hold}

* ramps held off during the pull-in run
.param ramp_start = 1
.param low_at     = {ramp_start + ramp_time / 2}
.param rise_at    = {low_at + hold}
.param high_at    = {rise_at + ramp_time}
.param fall_at    = {high_at + hold}
.param down_at    = {fall_at + ramp_time}
.param stop_at    = {down_at + hold}

* filter start, replaced once the operating point is known
.param start_p = 0
.param start_n = 0
.ic v(xpreamp.fb_p)={start_p} v(xpreamp.fb_n)={start_n}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd    vdd   0 {vdd}
Xbias  vdd 0 nbias_cml nbias_hys nbias_ring                  bias
Cring  nbias_ring 0 2p

* pulled to 1 ohm for the linear path's run, which turns the hysteresis
* stage's tails off
.param hold_ohm = 1e12
Rhold  nbias_hys 0 {hold_ohm}

* ----------------------------------------------------------------------------
* Plate drive at the plate common mode, 50 ohm a side
* ----------------------------------------------------------------------------

* Ramps take 120 ns, short against the loop's 0.25 to 0.45 us and long
* against the hysteresis stage's 0.75 ns degeneration zero.
Vramp  ramp 0 pwl(0 0 {ramp_start} 0 {low_at} {-plate_peak} {rise_at} {-plate_peak}
+                 {high_at} {plate_peak} {fall_at} {plate_peak} {down_at} {-plate_peak}
+                 {stop_at} {-plate_peak}) ac 1
Bsrc_p src_p 0 v = v(xplate.cm) + v(ramp) / 2
Bsrc_n src_n 0 v = v(xplate.cm) - v(ramp) / 2
Rsrc_p src_p plate_p 50
Rsrc_n src_n plate_n 50

* ----------------------------------------------------------------------------
* Front end with its lane loads
* ----------------------------------------------------------------------------

Xplate   plate_p plate_n vdd 0                               plate_bias
Xpreamp  plate_p plate_n pre_p pre_n nbias_cml vdd 0         preamp
Xcore    pre_p pre_n sum_p sum_n nbias_hys nbias_cml vdd 0   dualpath_core
Cw_pre_p pre_p 0 10f
Cw_pre_n pre_n 0 10f
Cw_sum_p sum_p 0 15f
Cw_sum_n sum_n 0 15f

* samplers idle in precharge
Xd0    sum_p sum_n 0 d0 d0_b vdd 0                           sampler
Xe0    sum_p sum_n 0 e0 e0_b vdd 0                           sampler
Xd1    sum_p sum_n 0 d1 d1_b vdd 0                           sampler
Xe1    sum_p sum_n 0 e1 e1_b vdd 0                           sampler
Xmon   sum_p sum_n 0 0 0 0 0 0 vdd m m_b vdd 0               monitor

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Settled point
* ----------------------------------------------------------------------------

op
let settled_mv = (v(pre_p) - v(pre_n)) * 1e3
let settled_p  = v(xpreamp.fb_p)
let settled_n  = v(xpreamp.fb_n)
echo settled_mv = $&settled_mv
set settled = "$&settled_mv"
set settled_p = "$&settled_p"
set settled_n = "$&settled_n"

* The filter starts 30 mV off its answer, 110 to 130 mV at the preamp output.
let start_p = settled_p + 0.015
let start_n = settled_n - 0.015
alterparam start_p = $&start_p
alterparam start_n = $&start_n
reset

* ----------------------------------------------------------------------------
* Pull-in
* ----------------------------------------------------------------------------

tran 20n $&settle_end 0 50n
let error_mv = abs((v(pre_p) - v(pre_n)) * 1e3 - $settled)

* A loop that does not pull in keeps these defaults and fails its row.
let first_error = 0
let settled_at = 1e-3
let last_error = 1e3
meas tran first_error find error_mv at=0
meas tran settled_at when error_mv=1 fall=last
meas tran last_error find error_mv at=$&settle_end
let settle_us = settled_at * 1e6
if first_error < 50 or last_error > 1
  let settle_us = 1e3
end
echo start_error_mv = $&first_error
echo settle_us = $&settle_us

* ----------------------------------------------------------------------------
* Ramps from the settled point
* ----------------------------------------------------------------------------

let ramp_start = 50n
let rise_at = ramp_start + ramp_time / 2 + hold
let fall_at = rise_at + ramp_time + hold
let stop_at = fall_at + ramp_time + hold
alterparam start_p = $settled_p
alterparam start_n = $settled_n
alterparam ramp_start = $&ramp_start
set zero_at = "$&ramp_start"
set rise_at = "$&rise_at"
set fall_at = "$&fall_at"
set stop_at = "$&stop_at"
reset

tran 0.5n $stop_at 0 1n
let vpre = v(pre_p) - v(pre_n)
let vhys = v(xcore.hys_p) - v(xcore.hys_n)
meas tran zero_v find vpre at=$zero_at

* Both defaults sit at +1 V, so a lost flip fails the centre.
let upper = 1
let lower = 1
meas tran upper find vpre when vhys=0 rise=1 td=$rise_at
meas tran lower find vpre when vhys=0 fall=1 td=$fall_at
meas tran high_level find vhys at=$fall_at
meas tran low_level  find vhys at=$rise_at
let window_mv = (upper - lower) * 1e3
let centre_mv = ((upper + lower) / 2 - zero_v) * 1e3
if high_level < 0.1 or low_level > -0.1
  let window_mv = 0
  let centre_mv = 1e3
end
echo window_mv = $&window_mv
echo centre_mv = $&centre_mv

* ----------------------------------------------------------------------------
* Preamp response at the settled point
* ----------------------------------------------------------------------------

ac dec 20 1e3 20e9
let gain = vdb(pre_p, pre_n) - vdb(plate_p, plate_n)
let gain_db = 0
let bandwidth_hz = 0
let corner_hz = 1e9
meas ac gain_db find gain at=100e6
let cutoff = gain_db - 3
meas ac bandwidth_hz when gain=$&cutoff fall=last
meas ac corner_hz when gain=$&cutoff rise=1
let bandwidth_ghz = bandwidth_hz / 1e9
let corner_mhz = corner_hz / 1e6

echo preamp_gain_db = $&gain_db
echo preamp_bandwidth_ghz = $&bandwidth_ghz
echo loop_corner_mhz = $&corner_mhz

* ----------------------------------------------------------------------------
* Linear path into the summer
* ----------------------------------------------------------------------------

* The operating point at zero input finds the latch balanced, where the
* hysteresis path's gain is negative and larger than the linear path's, so
* the hysteresis tails are turned off for this run.
alterparam hold_ohm = 1
reset
ac dec 20 1e6 20e9
let vin = v(pre_p) - v(pre_n)
let stage = (v(xcore.lin_p) - v(xcore.lin_n)) / vin
let summed = (v(sum_p) - v(sum_n)) / vin
let held = (v(xcore.hys_p) - v(xcore.hys_n)) / vin
let stage_real = re(stage)
let summed_real = re(summed)
let held_mag = mag(held)
let stage_db = db(stage)

* Defaults fail the rows, so a lost measure never passes.
let stage_gain = -1e3
let summed_gain = -1e3
let held_gain = 1e3
let stage_db_low = 0
let linear_hz = 0
meas ac stage_gain find stage_real at=100e6
meas ac summed_gain find summed_real at=100e6
meas ac held_gain find held_mag at=100e6
meas ac stage_db_low find stage_db at=100e6
let linear_cutoff = stage_db_low - 3
meas ac linear_hz when stage_db=$&linear_cutoff fall=last
let linear_bandwidth_ghz = linear_hz / 1e9

* A hysteresis path still at work would read as the linear one, and the
* three figures are read together, so a lost stage measure voids them all.
if held_gain > 0.05 or stage_gain < -999
  let stage_gain = -1e3
  let summed_gain = -1e3
  let linear_bandwidth_ghz = 0
end
echo hysteresis_held_gain = $&held_gain
echo linear_gain = $&stage_gain
echo linear_summer_gain = $&summed_gain
echo linear_bandwidth_ghz = $&linear_bandwidth_ghz
.endc
.end
