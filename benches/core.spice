* ============================================================================
* core.spice  dual-path core hysteresis window and pulse flip
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd     vdd        0          {vdd}

* 75 uA into each diode, as the bias cell's front-end outputs give at tt
Ihys    vdd        nbias_hys  75u
Icml    vdd        nbias_cml  75u
XNH     nbias_hys  nbias_hys  0 0 sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XNC     nbias_cml  nbias_cml  0 0 sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* ----------------------------------------------------------------------------
* Input, slow ramp or plate pulses
* ----------------------------------------------------------------------------

* The common mode follows the preamp's output, which the model bench's preamp
* runs put at 1.589, 1.463 and 1.711 V for 1.8, 1.71 and 1.89 V. A line in
* vdd through those points holds them within 2 mV.
.param vcm = {vdd - 0.213 + 0.378 * (vdd - 1.8)}

* slow ramp, -150 to +150 mV and back
Vramp   ramp       0          PWL(0 -0.15  10n -0.15  210n 0.15  220n 0.15  420n -0.15)

* Plate pulses as the preamp hands them on. Each driver edge (167 ps ramp,
* 100 ps from 20 to 80%) passes the plate's high-pass of 0.5 UI and one
* 2 GHz pole for the preamp's bandwidth, so a unit step peaks at 0.612.
* The heights below set that peak. The 300 ohm source takes about 2% of it,
* so the figures use the peak measured at the core's pins. The shape is
* 448 ps wide at half height. The schematic preamp's output in the model
* bench's pulse deck is 490, 550 and 440 ps wide at tt, ss and ff.
.param pulse_on   = 0
.param rise_peak  = 0.1
.param fall_peak  = 0.1
.param set_peak   = 0.2
.param unit_peak  = 0.612
.param edge_ramp  = 167p
.param rise_step  = {rise_peak / unit_peak}
.param fall_step  = {fall_peak / unit_peak}
.param set_step   = {set_peak / unit_peak}

* set low, rising test, set high, falling test
Vedge   edge       0          PWL(0 0  0.5n 0  {0.5e-9 + edge_ramp} {-set_step}
+                                 4.5n {-set_step}  {4.5e-9 + edge_ramp} {rise_step - set_step}
+                                 8.5n {rise_step - set_step}  {8.5e-9 + edge_ramp} {rise_step}
+                                12.5n {rise_step}  {12.5e-9 + edge_ramp} {rise_step - fall_step})
Chigh   edge       plate      1p
Rhigh   plate      0          333.3
Epre    pre        0          plate 0 1
Rpole   pre        pulse      1k
Cpole   pulse      0          79.58f

Bsp     sp         0          V = vcm + (v(ramp) * (1 - pulse_on) + v(pulse) * pulse_on) / 2
Bsn     sn         0          V = vcm - (v(ramp) * (1 - pulse_on) + v(pulse) * pulse_on) / 2
Rsp     sp         in_p       300
Rsn     sn         in_n       300

* ----------------------------------------------------------------------------
* Core with the samplers' load
* ----------------------------------------------------------------------------

Xcore   in_p in_n out_p out_n nbias_hys nbias_cml vdd 0 dualpath_core
Cop     out_p      0          45f
Con     out_n      0          45f

.control
set num_threads=1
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
* (200 mV, the preamp's limit), which must flip, and run 2 no pulse, which
* must not. Runs 3 to 10 halve each height between a pulse that holds the
* state and one that flips it. The figure is the peak
* measured at the core's input in the last run that flipped, so a search
* that never flips, or a core that flips at zero, ends far above the limit.
set rise_low  = 0
set rise_high = 0.2
set fall_low  = 0
set fall_high = 0.2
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
