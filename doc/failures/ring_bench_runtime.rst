===================================
Ring runs slowed by flip-flop loads
===================================

Symptom
  A ring session loaded like the lane, with the detector, divider and five
  demultiplexers on the clocks, took 64 CPU seconds a point for 11 ns. A ring
  bench at three temperatures needs about 70 points a corner.

Cause
  Most of the time went into those blocks. Without them the same point took
  about 17 CPU seconds. Which of their nodes holds the step control back was
  not traced.

Fix
  ring_runs keeps the real clock buffer, samplers and monitor, and puts the
  flip-flop clock gates in as capacitance (55, 23, 69 and 23 fF on ck0, ck90,
  ck180 and ck270, from about 1.7 fF per um of gate). Decks use KLU, as the
  lane deck does, and a 5 ps step cap, because a 10 ps step moved the frequency by 0.04%, close to
  a fine step. The ring bench still costs about 25 CPU minutes a corner (72
  points in 25 ngspice runs at tt), above the 6 minutes budgeted for it.

Source
  CPU times of ring_runs sessions at tt (build/clock/t) and of the ring
  bench run by signoff sim at tt, outside CI.
