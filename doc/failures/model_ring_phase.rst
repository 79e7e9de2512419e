=================================================
Lane model read a stale ring phase between events
=================================================

Symptom
  The unit test that runs the ring for 2 us at a known frequency read
  1499.96 periods where 1500 were due.

Cause
  The phase is brought up to date only at events (clock edges, votes and code
  changes), and the run ended between two of them, so the phase of the last
  event was read.

Fix
  The phase is read at the simulation's own time, from the last event's
  phase plus the frequency times the time since it.

Source
  Unit test of the lane model (ring phase follows the scaled table).
