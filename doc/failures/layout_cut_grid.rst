================================
Core contacts drawn off the grid
================================

Symptom
  The first drawn core failed DRC with 74 mcon cuts narrower than
  0.17 um and 208 longer than 0.17 um (ct.1), 104 mcon spacings under
  0.19 um (ct.2) and four via cuts under 0.15 um (via.1a).

Cause
  Cut centres were spread evenly over a contact column and then each cut's
  edges were rounded to the 5 nm grid one by one. A centre between grid
  points gave a cut of 0.165 or 0.175 um, and neighbours closer than the
  pitch.

Fix
  The layout script rounds every cut centre to the grid before it draws
  the cut, and places a row of cuts from one rounded first centre at the
  exact pitch.

Source
  KLayout and Magic DRC of the drawn core, /work/runs/lay/drc1.log.
