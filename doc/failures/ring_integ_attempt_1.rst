======================================
Integ step, attempt 1: fixed 143 units
======================================

Row ring_integ_lsb (integ step at the lock codes, at most 0.02%). The integ
and proportional diode was a fixed 143 units. The ring bench at tt locked at
band 10 and fine 113 and read a step of 0.0224%, with a reach of -0.71 and
+0.70%. The step missed its bound. Analysis and the other attempts are in
the integ step and reach failure note.
