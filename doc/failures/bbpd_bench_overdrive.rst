==============================================
Samplers wrong at 10 mV in the detector bench
==============================================

Symptom
  With 10 mV at the samplers, the bbpd bench stopped because the edge
  samplers decided wrongly at ff and -40 C, e0 and e1 each in 3 of 35
  cycles. At 15 mV one decision of e1 was still wrong in a later run. A
  sampler alone on its own 600 ohm source and 60 fF, clocked by
  clock_buffer, never resolved +10 mV after a zero at ff and -40 C, while
  the sampler_delay arrangement (pulse clock) resolved 8 mV at the same
  corner.

Cause
  Not isolated. The clock edge pulls the input common mode down by about
  85 mV through the input pair at ff and -40 C, and both StrongARM outputs
  then sit near 0.8 V for about 80 ps before they split.

Fix
  The bench drives 25 mV, and the samplers' clocks lag the detector's by
  90 ps. The sampler_delay arrangement resolves 10 mV at most 29 ps later
  than 25 mV (ss and -40 C), so every sample still arrives at least 50 ps
  after the clock to q of a sampler at 10 mV. The sampler itself is
  unchanged, and its resolution of 10 mV at ff and -40 C behind
  clock_buffer is still open.

Source
  Schematic figures from bbpd bench runs at ff and -40 C and from
  sampler_delay-style runs at every corner, outside CI.
