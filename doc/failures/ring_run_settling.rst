===========================================
Ring runs read before the bias rails settle
===========================================

Symptom
  A ring run read the ring from 4.5 ns to the end of an 11 ns transient
  after a fresh start, or of a 22 ns one where 11 ns gave fewer than two
  periods. Against the same ring carried on to 25 ns and read from 15 ns,
  the 4.5 to 11 ns reading was fast by 0.23% at ss, band 0 and fine 0
  (379 MHz), by 0.09% at tt, band 0 and fine 0, by 0.04% at ss, band 16
  and fine 100, and by 0.007 to 0.015% at 750 MHz and above. The fine step
  is 0.05 to 0.1%.

Cause
  The ring's first edges kick the starving rails ctlp and ctln by about
  3 mV, and the rails recover through their diodes with a time constant of
  1.1 ns at tt and band 16, 1.8 ns at band 0 and longer at ss. The feedback
  nodes fb and ffb take a smaller kick and recover over tens of ns, so at
  25 ns the ring still read 0.008% fast at tt and band 16. The operating
  point itself is the settled state, and ctlp settles within 0.02 mV of it.

  A code stepped within a running transient was tried in place of a fresh
  start. Fine 100 to 101 at tt moved ffb by 0.3 mV through the switch
  gates, and the ring was still drifting by 0.001% a period 30 ns later, so
  every point keeps its own operating point.

Fix
  Each run holds ctlp, ctln, fb and ffb at their operating point through
  100 pF for the first 2.5 ns, while the ring starts, and fades the hold
  out over 1.5 ns (its conductance falls by 12 decades). An abrupt release
  at 1.5 or 3 ns kicked the rails again by 0.3 mV, and a hold of 1 ns was
  too short for the 2.6 ns period at ss and band 0. The ring is read from
  4 ns, over two whole periods of ck0 (three where clock figures are
  wanted), and the run stops at the edge that completes them. With the
  hold, the periods from 4 ns agree within 0.003% with those from 10 to
  16 ns at tt (bands 0 and 16), ss (band 0) and ff (band 31, fine 255).
  At bands 0, 16 and 31 (fine 0, 100 and 255) and every corner, the held
  runs read 0.000 to 0.012% below the 15 to 25 ns reading of the runs
  without the hold, which is the direction in which fb and ffb were still
  drifting there.

  The ring figures move by the bias that the earlier runs carried. The 14
  points of the check in the note on ring runs slowed by their clock loads
  moved by 0.09% at most at tt, 0.16% at ss and 0.04% at ff, most at the
  lowest frequencies.

Source
  Schematic runs outside CI with the ring bench's header and netlist:
  /work/runs/ring/exp (e4 and e7 without the hold for 25 to 30 ns, e5 with
  a fine code stepped at 10 ns, e9 to e11 with abrupt and faded holds,
  held9 with the committed hold) and
  /work/runs/ring/compare.
