* ============================================================================
* hysteresis_mismatch.spice  window and centre over 30 mismatch samples
* ============================================================================
* Run in a folder holding header.spice (benches/header.sh tt). Seeds 1 to 30
* are fixed so the spread can be compared between sizings.

.include header.spice
.param MC_MM_SWITCH=1
.include ../../spice/hysteresis.spice
.include ../../spice/linear.spice
.include ../../spice/summer.spice

* ----------------------------------------------------------------------------
* Supply and bias stand-in, 5 uA/um
* ----------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Ibias  vdd   nbias 100u
XMb    nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* Differential ramp, -150 to +150 mV and back over 100 ns
* ----------------------------------------------------------------------------

Vsp    sp    0     PWL(0 1.475 50n 1.625 100n 1.475)
Vsn    sn    0     PWL(0 1.625 50n 1.475 100n 1.625)
Rsp    sp    in_p  300
Rsn    sn    in_n  300

* ----------------------------------------------------------------------------
* Stage with its real loads
* ----------------------------------------------------------------------------

Xhys   in_p in_n hys_p hys_n nbias vdd 0 hysteresis
Xlin   in_p in_n lin_p lin_n nbias vdd 0 linear
Xsum   hys_p hys_n lin_p lin_n sum_p sum_n nbias vdd 0 summer
Csp    sum_p 0     45f
Csn    sum_n 0     45f

.control
set num_threads=1
let sample = 0
let window_sum = 0
let window_sq  = 0
let centre_sum = 0
let centre_sq  = 0
let window_min = 1e3
let window_max = -1e3
let centre_max = 0

while sample < 30
  * Seeds run from 1, because seed 0 was not repeatable. The deck is re-read
  * after each seed, so every sample is repeatable.
  let seed = sample + 1
  setseed $&seed
  mc_source
  tran 100p 100n
  let vout = v(hys_p) - v(hys_n)
  let vin  = v(in_p) - v(in_n)

  * A failed meas leaves the zeros, so a lost flip shows as a zero window.
  let up   = 0
  let down = 0
  meas tran up   find vin when vout=0 rise=1
  meas tran down find vin when vout=0 fall=1
  let window = (up - down) * 1000
  let centre = (up + down) / 2 * 1000
  echo sample $&sample window_mv $&window centre_mv $&centre

  let window_sum = window_sum + window
  let window_sq  = window_sq + window * window
  let centre_sum = centre_sum + centre
  let centre_sq  = centre_sq + centre * centre
  if window < window_min
    let window_min = window
  end
  if window > window_max
    let window_max = window
  end
  if abs(centre) > centre_max
    let centre_max = abs(centre)
  end
  let sample = sample + 1
end

let window_mean = window_sum / 30
let window_sigma = sqrt((window_sq - 30 * window_mean * window_mean) / 29)
let centre_mean = centre_sum / 30
let centre_sigma = sqrt((centre_sq - 30 * centre_mean * centre_mean) / 29)
print window_mean window_sigma window_min window_max
print centre_mean centre_sigma centre_max
.endc
.end
