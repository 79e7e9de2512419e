===============================================
Phase detector votes registered too early at ss
===============================================

Symptom
  With the votes registered on the falling clock, the truth-table bench at ss
  gave 24 to 28 wrong outputs.

Cause
  The votes settle about 600 ps after the rising edge at ss, later than the
  falling edge.

Fix
  The votes are registered on the next rising edge. Latency from the capturing
  edge is 1.24 to 1.42 cycles.

Source
  Schematic figures from bbpd_truth at ss (benches/sizing).
