===================================
Fine step shrank in the upper bands
===================================

Symptom
  With an 8-bit fine DAC whose sinks mirror a fixed fraction of the ring's
  current (three units of a 143-unit diode a code), the average fine step was
  0.084% of the frequency at band 0 and 0.035% at band 31, at tt and 27 C.
  The fine span fell from 24% to 10%, and the upper bands missed the 0.05%
  lower bound of the step.

Cause
  At high current the ring's delay is set more by its own load than by the
  starving current, so the frequency follows the current less than
  proportionally. A fixed fraction of the current moves the frequency less
  in the upper bands.

Fix
  Fine has its own tap and diode. Band3 and band4 switch units out of that
  diode, which raises the fine weight by 1.2, 1.5 and 2 times over the four
  quarters of the band range. The average step at tt and 27 C then lies
  between 0.058% (band 31) and 0.080% (band 16). Integ and the proportional
  path keep an unswitched diode, because the lock always sits near 750 MHz.

Source
  Schematic figures from ring_runs sessions of the ring with the bias block,
  clock buffer, samplers and monitor at tt and 27 C (build/clock/t, the ring
  bench's first tt run), outside CI.
