==================================
Ring DAC weights moved with corner
==================================

Symptom
  A 0.42 um DAC unit mirrored straight from the wide nbias diode carried -24%
  to +33% of its nominal current over the corners, so band steps did not keep
  their ratio.

Cause
  A narrow device does not track a wide one at the same gate voltage (narrow-
  width effects).

Fix
  nbias feeds one 4 um device into a diode built from four DAC units, and
  every weight mirrors that diode, so each weight is an exact count of units.

Source
  Schematic figures from ring sizing runs at tt, ss and ff (benches/sizing).
