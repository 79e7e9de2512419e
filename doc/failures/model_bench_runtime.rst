======================================
Model bench four times over its budget
======================================

Symptom
  The model bench at tt took 33 CPU minutes against a budget of 8: 17 for
  the ring table (40 ring runs), 11.7 for the 64 monitor thresholds, 3 for
  the other block runs and 1.4 for the model. The lane bench, which repeats
  the same block runs, adds 3 CPU minutes for its check run and 9 for the
  219-bit lane run with KLU.

Cause
  Each ring run simulates the ring with every clock load of the lane as
  transistors (samplers, monitor, detector, divider and five
  demultiplexers) for 11 ns at a 5 ps step, which costs about 25 CPU s even
  with KLU, and the lowest bands need 15 ns. Linear interpolation within
  0.1% needs about 50 such runs. The monitor's search runs at least one
  70 ns transient of the summer and monitor for each of its 64 codes.

Fix
  Open. The bench runs the lowest bands in a session of their own and keeps
  the other block decks short (about 3 CPU minutes together). Meeting the
  budget needs ring runs of under 8 CPU s (clock loads that do not switch
  during a ring run could stand as their input capacitance), interpolation
  in the model that follows the curvature over fine so that fewer codes do,
  and a monitor search that takes several codes in one transient.

Source
  CPU times printed by the model bench (signoff sim, bench model) at tt and
  ss, and by a lane stage run at tt, on the schematic, outside CI, on a
  machine shared with other jobs.
