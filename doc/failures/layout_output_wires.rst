===========================================
Long paired tracks on the hysteresis output
===========================================

Symptom
  In the first placement, which drew the three stages left to right as
  hysteresis, linear and summer, the extraction gave hys_p and hys_n about
  36 fF each, 13 fF of it between the two tracks. The schematic had
  estimated 5 fF.

Cause
  The hysteresis outputs ran on adjacent metal3 tracks across the whole
  linear stage to reach the summer, and the capacitor stood between the
  hysteresis transistors and their loads.

Fix
  The stages are placed as hysteresis, summer and linear, with the
  capacitor and the hysteresis loads on the far left and each stage's
  output pair at the side nearest the summer. The extraction then gives
  hys_p and hys_n about 24 fF, lin_p and lin_n about 26 fF and out_p and
  out_n about 16 fF, every figure counting coupling to all other nets.

Source
  Magic extraction of the drawn core (signoff run of dualpath_core), the
  netlist in /work/runs/lay/full3/netlists.
