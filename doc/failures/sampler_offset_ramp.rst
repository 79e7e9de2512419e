=====================================================
Sampler offset ramp too narrow for the latch's memory
=====================================================

Symptom
  The model bench's sampler run ramped the summer output from -3 to +3 mV
  and back, one level a clock cycle, and no sampler changed its decision. The
  bench stopped with no offset for any sampler.

Cause
  The NAND SR latch holds its last decision against about 4 mV of input each
  way at tt, so a sampler that decided 0 stays at 0 until the input passes
  about +4 mV, and the reverse on the way down.

Fix
  The ramps span -10 to +10 mV in 1 mV steps, and the offset given to the
  model is the mean of the rising and falling thresholds. At tt the four
  samplers read 0.0 to 0.5 mV.

Source
  Schematic figures from the samplers deck of the model bench
  (benches/model/samplers.spice) at tt, outside CI.
