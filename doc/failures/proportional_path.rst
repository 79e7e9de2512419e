===========================================
Ring proportional path ignored short pulses
===========================================

Symptom
  In the first transistor lane at tt (band 16, fine 36, PRBS7 at 1.5 Gb/s), dn
  was asserted for 73% of the compared window and up for 2%, yet the ring ran
  0.1% fast and ck0 wandered between 0.04 and 0.39 UI early of the eye centre.
  The lane still compared 127 bits without error, but only because the free-
  running ring was within 0.04% of the data rate.

Cause
  The up and dn segments were current sinks that a series switch opened and
  closed. While open, the sink discharged its own drain node, and at the next
  closing it took the same charge back from ctlp, so the average current drawn
  from ctlp did not depend on the duty cycle. A ring bench with dn toggling at
  50% duty (1.3 ns pulses) ran at 733.0 MHz against 733.2 MHz with dn low,
  where 729.4 MHz was expected.

Fix
  Each segment is now steered between ctlp and a dump switch to vdd, driven by
  the complementary signal, so the sink always conducts and its drain stays
  put. The same toggling bench then gave 729.0 MHz (-0.56%), and the static
  steps were unchanged (+1.04% for up, -1.02% for dn).

Source
  Schematic figures from the first whole lane run of the lane bench at tt, and
  a ring run with the bias block and a pulsed dn source at tt, both outside
  CI.
