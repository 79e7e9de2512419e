===================================
Hysteresis window under mismatch
===================================

Symptom
  The hysteresis bench reads a window of 59.0 mV at tt, 58.8 mV at ss and
  56.9 mV at ff at the core's input. Over the 30-sample mismatch run at tt
  it spans 48.1 to 66.8 mV, and sample 6 misses the 50 mV of
  hysteresis_window. The same seeds give 49.7 mV at ss and 46.9 mV at ff.
  The sizing deck hysteresis_window had read 73.9 mV at tt.

Cause
  Two effects add up. The sizing deck ramps at 6 mV/ns, so the current
  through Cdeg widens the window (67.7 mV at 1 mV/ns in the same deck). The
  sizing decks also run without signoff's start-up file, which sets
  ngbehavior=hsa, and under it every multi-finger device of the kit draws a
  different current (an nfet_01v8 of W 10, L 0.25 in two fingers at 0.8 V
  gave 114.8 uA without and 109.3 uA with it, while one finger gave the same
  current). The bench deck itself reads 66.9 mV without the start-up file
  and 59.0 mV with it.

Fix
  The feedback tail went from 92 to 107 uA (Mt3 W 9, Mt4 W 12, nearly
  the same blend of Rref and nbias current). The hysteresis bench then reads 78.8,
  78.8 and 79.1 mV at tt, ss and ff on the extracted core, and 68.9 to
  88.6 mV over the 30-sample run at tt, with the centre within -8.5 and
  10.0 mV (runs hys_ext_tt30, hys_ext_ss and hys_ext_ff of signoff sim).
  The window rises steeply with this current: 70.9 mV at 102 uA and
  90.5 mV at 118 uA on the schematic.

Source
  Before the fix, schematic figures from the hysteresis and frontend
  benches (signoff sim, 30 samples at tt, ss and ff), and the sizing deck hysteresis_window run
  with and without signoff's start-up file.
