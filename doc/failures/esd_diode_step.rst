=================================
Plate diode stopped the transient
=================================

Symptom
  The plate bench stopped at its first step with a time step too small.

Cause
  The plain pd2nw_05v5 diode tied to an ideal vdd.

Fix
  The plate uses the kit's _esd variants of pw2nd and pd2nw, drawn at 25 um2.

Source
  Schematic figures from plate_bias_tau at tt (benches/sizing).
