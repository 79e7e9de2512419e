* ============================================================================
* core.spice  dual-path core hysteresis window and pulse flip
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, bias and source
* ----------------------------------------------------------------------------

* The bias and preamp are not drawn, so their schematics are included here
* as the core's real bias and source.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/plate_bias.spice
.include $ROOT/spice/preamp.spice

Vdd     vdd        0          {vdd}
Xbias   vdd 0 nbias_cml nbias_hys nbias_ring             bias
Xpre    plate_p plate_n in_p in_n nbias_cml vdd 0        preamp

* wire from the preamp to the core
Cwp     in_p       0          10f
Cwn     in_n       0          10f

* Plate common mode, read from an unconnected plate bias before the runs
.param plate_cm = {0.7 * vdd}
Xplate  cm_p cm_n vdd 0                                  plate_bias

* Offset loop held at its operating point, because the slow ramp would
* otherwise be taken out by it. The filter nodes are tied to their settled
* voltages through resistors left open for the operating point.
.param hold_r = 1e12
.param hold_p = 0
.param hold_n = 0
Vhold_p hold_p     0          {hold_p}
Vhold_n hold_n     0          {hold_n}
Rhold_p hold_p     xpre.fb_p  {hold_r}
Rhold_n hold_n     xpre.fb_n  {hold_r}

* ----------------------------------------------------------------------------
* Input at the plates, slow ramp or plate pulses
* ----------------------------------------------------------------------------

* slow ramp, -40 to +40 mV and back, beyond the window through the preamp
Vramp   ramp       0          PWL(0 -0.04  10n -0.04  210n 0.04  220n 0.04  420n -0.04)

* Plate pulses from the driver's edges. Each edge (167 ps ramp, 100 ps
* from 20 to 80%) passes the plate's high-pass of 0.5 UI, so a unit step
* peaks at 0.787 on the plate. The heights below are plate peaks, and the
* preamp sets the shape at the core. The figures use the peak measured at
* the core's pins.
.param pulse_on   = 0
.param rise_peak  = 0.05
.param fall_peak  = 0.05
.param set_peak   = 0.15
.param unit_peak  = 0.787
.param edge_ramp  = 167p
.param rise_step  = {rise_peak / unit_peak}
.param fall_step  = {fall_peak / unit_peak}
.param set_step   = {set_peak / unit_peak}

* set low, rising test, set high, falling test
Vedge   edge       0          PWL(0 0  0.5n 0  {0.5e-9 + edge_ramp} {-set_step}
+                                 4.5n {-set_step}  {4.5e-9 + edge_ramp} {rise_step - set_step}
+                                 8.5n {rise_step - set_step}  {8.5e-9 + edge_ramp} {rise_step}
+                                12.5n {rise_step}  {12.5e-9 + edge_ramp} {rise_step - fall_step})
Chigh   edge       pulse      1p
Rhigh   pulse      0          333.3

Bsp     plate_p    0          V = plate_cm + (v(ramp) * (1 - pulse_on) + v(pulse) * pulse_on) / 2
Bsn     plate_n    0          V = plate_cm - (v(ramp) * (1 - pulse_on) + v(pulse) * pulse_on) / 2

* ----------------------------------------------------------------------------
* Core with the samplers' load
* ----------------------------------------------------------------------------

Xcore   in_p in_n out_p out_n nbias_hys nbias_cml vdd 0 dualpath_core
Cop     out_p      0          45f
Con     out_n      0          45f

.control
set num_threads=1

* Plate common mode, then the loop's hold. The hold is taken with the plates
* at rest, since the ramp starts 40 mV away and the loop would store that.
alterparam pulse_on = 1
reset
op
let cm = (v(cm_p) + v(cm_n)) / 2
alterparam plate_cm = $&cm
reset
op
let hold_p = v(xpre.fb_p)
let hold_n = v(xpre.fb_n)
alterparam hold_p = $&hold_p
alterparam hold_n = $&hold_n
alterparam hold_r = 1
alterparam pulse_on = 0
reset

tran 100p 420n

let vin  = v(in_p) - v(in_n)
let vhys = v(xcore.hys_p) - v(xcore.hys_n)
* Both defaults sit at +1 V, so a lost flip fails the window.
let up   = 1
let down = 1
meas tran up   find vin when vhys=0 rise=1
meas tran down find vin when vhys=0 fall=1

* state held at the end of each ramp
meas tran high_level find vhys at=215n
meas tran low_level  find vhys at=420n

let window_mv = (up - down) * 1000
let centre_mv = (up + down) / 2 * 1000
if high_level < 0.1 or low_level > -0.1
  let window_mv = 0
  let centre_mv = 1e3
end
print window_mv centre_mv

* ----------------------------------------------------------------------------
* Smallest plate pulse that flips the core
* ----------------------------------------------------------------------------

* Each run sets the core low, sends a rising pulse of rise_peak, sets it high
* and sends a falling pulse of fall_peak. Run 1 takes the top of the search
* (100 mV on the plate, which drives the preamp to its limit), which must
* flip, and run 2 no pulse, which must not. Runs 3 to 10 halve each height between a pulse that holds the
* state and one that flips it. The figure is the peak
* measured at the core's input in the last run that flipped, so a search
* that never flips, or a core that flips at zero, ends far above the limit.
set rise_low  = 0
set rise_high = 0.1
set fall_low  = 0
set fall_high = 0.1
set rise_mv   = 1000
set fall_mv   = 1000
set rise_ok   = 1
set fall_ok   = 1
set run_index = 0
foreach step 1 2 3 4 5 6 7 8 9 10
  if $step = 1
    set rise_try = $rise_high
    set fall_try = $fall_high
  else
    if $step = 2
      set rise_try = 0
      set fall_try = 0
    else
      let try = ($rise_low + $rise_high) / 2
      set rise_try = $&try
      let try = ($fall_low + $fall_high) / 2
      set fall_try = $&try
    end
  end
  alterparam pulse_on = 1
  alterparam rise_peak = $rise_try
  alterparam fall_peak = $fall_try
  reset
  tran 2p 16.4n 0 5p

  let vin  = v(in_p) - v(in_n)
  let vhys = v(xcore.hys_p) - v(xcore.hys_n)
  meas tran set_low   find vhys at=4.4n
  meas tran rise_end  find vhys at=8.4n
  meas tran set_high  find vhys at=12.4n
  meas tran fall_end  find vhys at=16.4n
  meas tran rise_in   max  vin  from=4.5n  to=6.5n
  meas tran fall_in   min  vin  from=12.5n to=14.5n

  * A set pulse that does not set leaves nothing to judge.
  if set_low > -0.1 or set_high < 0.1
    set rise_ok = 0
    set fall_ok = 0
  end
  let rise_flip = rise_end gt 0
  let fall_flip = fall_end lt 0
  let peak = rise_in * 1000
  echo "pulse run $step rise $rise_try V peak $&peak mV flips $&rise_flip"
  let peak = -fall_in * 1000
  echo "pulse run $step fall $fall_try V peak $&peak mV flips $&fall_flip"

  if $step = 1
    if rise_flip = 0
      set rise_ok = 0
    end
    if fall_flip = 0
      set fall_ok = 0
    end
  end
  if $step = 2
    if rise_flip = 1
      set rise_ok = 0
    end
    if fall_flip = 1
      set fall_ok = 0
    end
  end
  if $step <> 2
    if rise_flip = 1
      set rise_high = $rise_try
      let peak = rise_in * 1000
      set rise_mv = $&peak
    else
      set rise_low = $rise_try
    end
    if fall_flip = 1
      set fall_high = $fall_try
      let peak = -fall_in * 1000
      set fall_mv = $&peak
    else
      set fall_low = $fall_try
    end
  end
end

let pulse_rise_mv = $rise_mv
let pulse_fall_mv = $fall_mv
if $rise_ok = 0
  let pulse_rise_mv = 1000
end
if $fall_ok = 0
  let pulse_fall_mv = 1000
end
let pulse_mv = pulse_rise_mv
if pulse_fall_mv > pulse_mv
  let pulse_mv = pulse_fall_mv
end
print pulse_rise_mv pulse_fall_mv pulse_mv
.endc
.end
