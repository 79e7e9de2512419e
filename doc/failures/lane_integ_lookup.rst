=====================================
Lane stopped on an integ code of 31
=====================================

Symptom
  In the whole signoff run of commit 2ff2e10 every lane run stopped before
  its transistor deck with "integ code 31 lies outside the ring table".

Cause
  The model locked with integ at 31. The ring table measures integ at 32
  and 63 only, and the model reads codes outside them along the nearest
  segment, but the lane bench's own reader refused them.

Fix
  The lane bench reads integ along the nearest segment, as the model does
  (commit 443f6a7). The lane then compared 127 bits without error at tt and
  ss, in one run each outside signoff with that run's header and netlist.

Source
  Schematic figures from the lane bench (benches/model.py lane).
