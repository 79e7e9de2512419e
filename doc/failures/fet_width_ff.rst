=============================
Transistor model failed at ff
=============================

Symptom
  At ff (-40 C) an nfet_01v8 of L 0.15 um with W 6 um in 2 or 3 fingers
  stopped the run with a mobility parameter that was not positive.

Cause
  A bin of the kit's model at that finger width and temperature.

Fix
  Those devices use one finger of W 6 um or two fingers of W 8 um, which
  simulate normally.

Source
  Schematic figures from hysteresis sizing runs at ff (benches/sizing).
