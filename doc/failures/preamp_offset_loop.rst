=======================================
Preamp offset loop with too little gain
=======================================

Symptom
  The preamp's output offset over 30 mismatch samples at tt was 6.9 mV
  sigma, and with the hysteresis stage's own centre the worst sample
  reached 24.7 mV against the 20 mV of frontend_centre. A first offset loop,
  a correction pair driven straight from the filtered outputs into the
  stage 1 loads, took out only a factor of 2 at DC (loop gain about 1 at
  ss, with 150 uA a side in the correction pair).

Cause
  The correction current reaches the output through the stage 1 load and
  the last two stages, about 830 ohm of transresistance. A loop gain of 5
  from the correction pair alone would have needed about 6 mS, and that
  pair's drains would have loaded o1, the node that sets the bandwidth.

Fix
  An aux pair (W 20, L 2, 10 uA a side, 41 kohm loads, gain 6.8) sits
  between the filter and a small correction pair (W 12, L 0.5, 100 uA a
  side). The loop gain is about 5, the output offset falls to 1.4 mV rms
  over the same 30 samples, and the aux pair's own offset, which passes to
  the output unreduced, is about 0.8 mV sigma. The high-pass corner lies
  at 0.35 to 0.65 MHz over the corners.

Source
  Schematic figures from preamp_load and preamp_loop_offset
  (benches/sizing), the first loop's run without signoff's start-up file,
  and from the frontend bench at tt, ss and ff.
