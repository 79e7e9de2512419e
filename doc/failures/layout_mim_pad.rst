===============================
MIM top plate pad too near capm
===============================

Symptom
  The first drawn core failed DRC at the degeneration capacitor (Cdeg):
  seven places where capm lay within 1.34 um of unrelated metal3
  (capm.11), and one where the bottom plate lay within 1.2 um of other
  metal3 (capm.2b).

Cause
  The top plate is brought out on metal4 to a metal3 pad, where it goes
  down to its metal2 strap. The pad was drawn 0.6 um above the bottom
  plate.

Fix
  The pad starts 1.6 um above capm, which is 1.4 um from the bottom plate,
  and capm was moved 0.6 um further from the wiring band to make room.

Source
  KLayout and Magic DRC of the drawn core, /work/runs/lay/drc1.log.
