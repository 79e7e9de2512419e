==================================
Ring settled in a wrong mode at ff
==================================

Symptom
  At ff and low band codes the ring oscillated with ph0 and ph4 no longer
  complementary.

Cause
  The cross-coupled pair that holds each stage differential shared the stage's
  starved rails, and at ff it overpowered the inverters.

Fix
  The pair has its own starvers and always takes 40% of the stage current.

Source
  Schematic figures from ring_bands at ff (benches/sizing).
