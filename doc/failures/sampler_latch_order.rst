====================================
Sampler hysteresis from the SR latch
====================================

Symptom
  The first sampler showed more than 24 mV of hysteresis on a slow input ramp.

Cause
  The SR latch's nfets driven by the held state sat next to the output, so the
  held state loaded the StrongARM outputs unequally during the next decision.

Fix
  The nfets driven by the StrongARM outputs sit at the bottom of each stack.
  Hysteresis fell to about 4 mV at tt.

Source
  Schematic figures from a slow-ramp sampler run at tt in the sizing work,
  outside CI.
