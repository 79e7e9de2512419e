====================================
Ring table interpolation off by 1.3%
====================================

Symptom
  The model bench's ring table at tt, 12 bands by fine codes 0, 128 and 255,
  read 761.2 MHz at band 8 and fine 192 by linear interpolation, where the
  ring ran at 771.2 MHz. The off-grid check missed its 0.1% bound by a
  factor of 13.

Cause
  Fine's weight steps up when band3 or band4 is set, so the frequency over
  fine bends at bands 8, 16 and 24, and the grid's bands 6 and 10 lay on
  either side of the step at band 8. Between the steps the frequency also
  bends by up to 0.17% against a straight line over 128 fine codes.

Fix
  The grid holds bands 7 and 8, 15 and 16, 23 and 24, and no more than four
  band codes apart elsewhere, with fine codes 0, 85, 170 and 255. Two
  off-grid points (band 5 and fine 212, band 21 and fine 42) check it at
  every run. The grid has 48 points against 36 before.

Source
  Schematic figures from the ring runs of the model bench at tt, outside CI.
