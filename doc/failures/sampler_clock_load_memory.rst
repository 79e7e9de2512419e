==============================================
D0's memory doubled by the monitor's clock load
==============================================

Symptom
  At ff and -40 C the D0 sampler's threshold moved 21.1 mV with its last
  decision (+10.5 mV after a 0, -10.5 mV after a 1), against 10.1 to
  11.6 mV for E0, D1 and E1. D0 shares ck0 with the monitor. Its rising
  threshold lay above the 10 mV that a sampler must resolve.

Cause
  The monitor's load on ck0. The monitor's tail (24 um, shared by its three
  pairs) and its 3 um precharge pfets load ck0 with about three samplers'
  worth of gate. The table gives D0's memory with the monitor changed one
  way at a time. E0, D1 and E1 stayed within 1 mV of their figures above in
  every case.

  ==========================================================  =========
  Monitor                                                     D0 memory
  ==========================================================  =========
  on ck0 and on the summer nodes, code 32 (as in the lane)    21.1 mV
  removed                                                     9.1 mV
  clocked from its own copy of clock_buffer, same inputs      9.1 mV
  on ck0, inputs on their own copy of the source              26.1 mV
  on ck0, code 0 (always deciding 1)                          21.1 mV
  ==========================================================  =========

  Taking the monitor's clock load away alone brought D0 to the others, and
  taking its kickback away made D0 worse, so the kickback into the shared
  summer output is not the cause. At code 0 the monitor's kickback moved
  D0's two thresholds up by 4 mV together, which is an offset and no
  memory.

Fix
  The sampler's memory itself was cut, so that the same clock load costs
  less. In the NAND SR latch the pfets driven from the StrongARM went from 2
  to 1 um and the x nodes' precharge pfets from 0.84 to 2 um. The memory
  then read 7.1 mV for D0 and 5.6, 4.1 and 4.6 mV for E0, D1 and E1. The
  pfets alone gave 11.1, 5.6, 6.1 and 6.6 mV, the precharge alone 14.1,
  9.6, 9.1 and 8.6 mV.

  That sampler was too slow at ss and 105 C, and its latch was then replaced
  by one that pulls each output up from its own side and down from the other
  (sampler resolution failure note), with 1 um pull-ups and the 2 um
  precharge kept. It reads 7.1, 12.6, 8.1 and 11.6 mV. The monitor's clock
  load on ck0 is unchanged, and D0 now has less memory than E0 and E1.

Source
  Schematic runs by hand outside CI, on the model bench's sampler deck
  (benches/model/samplers.spice) through its own reading of the ramps,
  widened to -20 to +20 mV over 40 clocks, with the summer's common mode at
  1.6 V. The device models were those of the ff corner at 1.89 V and -40 C
  with low-value passives, through a header written by hand rather than
  signoff's. Each run read the thresholds on a 1 mV grid, so each figure is
  good to 1 mV.
