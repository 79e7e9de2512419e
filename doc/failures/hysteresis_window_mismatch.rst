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
  None in the hysteresis stage yet. Its window must be wider by at least
  about 10 mV at tt for the mismatch run to hold 50 mV, for example with a
  larger feedback tail. The row stays in signoff/pending.

Source
  Schematic figures from the hysteresis and frontend benches (signoff sim,
  30 samples at tt, ss and ff), and the sizing deck hysteresis_window run
  with and without signoff's start-up file.
