=====================================
Hysteresis latch too weak on one node
=====================================

Symptom
  A cross-coupled pair on the latch node alone reached a loop gain of only
  about 2.7 within the input pair's headroom, too little for a clean window.

Cause
  The latch node's swing was limited by the input pair's headroom.

Fix
  The feedback pair takes its gates from the isolated outputs and its drains
  on the latch node, so the positive loop runs through two stages.

Source
  Schematic figures from hysteresis_window at tt (benches/sizing).
