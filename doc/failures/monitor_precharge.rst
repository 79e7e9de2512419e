==============================================
Monitor decisions depended on the previous one
==============================================

Symptom
  With 0.84 um precharge pfets the monitor's threshold moved with the previous
  decision at ss.

Cause
  Each x node carries three drains, and the x nodes stopped 0.1 to 0.2 V short
  of the supply, unequal, at the end of precharge.

Fix
  3 um precharge pfets bring both x nodes within 10 mV of the supply.

Source
  Schematic figures from monitor_threshold at ss (benches/sizing).
