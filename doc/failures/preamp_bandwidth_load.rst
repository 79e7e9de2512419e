=======================================
Preamp bandwidth short into the core
=======================================

Symptom
  Driving the dual-path core and the lane's 10 fF wire, the preamp reached
  1.92 GHz at ss (11.0 dB), under the 2 GHz needed. The offset loop's
  correction pair on o1 took it to 1.84 GHz.

Cause
  Stage 1 sets the bandwidth. Taken stage by stage at ss, the -3 dB points
  were 2.7, 6.4 and 6.3 GHz, and the largest load on o1 was the gate of the
  stage 2 pair (W 40, L 0.25), sized long for its offset.

Fix
  The stage 2 pair is W 30, L 0.15, because the offset loop now takes out
  its offset, and its loads are lengthened to 290 ohm to restore the gain.
  Into the core the preamp gives 11.1 dB and 2.80 GHz at tt, 11.8 dB and
  2.22 GHz at ss, 12.2 dB and 3.35 GHz at ff.

Source
  Schematic figures from preamp_load (benches/sizing), the symptom's run
  without signoff's start-up file, and the fixed figures from the frontend
  bench at tt, ss and ff.
