=============================================================
Sampler slow to resolve 10 mV after the opposite decision
=============================================================

Symptom
  The sampler bench (benches/sampler.py) drives the four samplers and the
  monitor from the summer's load resistor, behind clock_buffer, and gives
  each sampler 10 mV after a 100 mV decision of the other sign. With the
  NAND SR latch at 1 um pfets and 2 um x precharge (the memory mend of the
  D0 clock-load failure note) the samplers took up to 271.5 ps at ss and 105 C from their clock
  to both outputs, against 200 ps. At ff and -40 C they took 170.0 ps, and
  with the NAND latch at 2 um pfets 141.8 ps.

Cause
  At ss and 105 C the summer's common mode falls to 1.43 V. The StrongARM's
  deciding nodes split by half the supply 132 ps after the clock, and the
  NAND latch then took 84 ps to move its first output and 55 ps more to move
  the second, because the second output only starts once the first has
  crossed.

Attempts
  Each attempt was read at ss and 105 C on the sampler bench, and for its
  memory (D0, E0, D1, E1) at ff and -40 C on the model bench's ramps.

  ====  ==================================================  ==========  =====================
  No.   Change                                              ss, 105 C   memory at ff, -40 C
  ====  ==================================================  ==========  =====================
  1     low-threshold input pair, tail 8 to 12 um           267.4 ps    not read
  2     NAND latch pfets back at 2 um (x precharge 2 um)    223.9 ps    14.1, 9.6, 9.1, 8.6 mV
  3     1 with a latch whose outputs are pulled up from     179.0 ps    15.1, 24.6, 14.1,
        their own side and down from the other side                    23.6 mV
        through an inverter, 2 um pull-ups
  4     3 with 1 um pull-ups                                206.5 ps    7.1, 12.6, 8.1, 11.6 mV
  5     4 with 1.5 um pull-ups and a 16 um tail             186.5 ps    11.1, 26.6, 14.1,
                                                                        25.6 mV
  ====  ==================================================  ==========  =====================

  Attempt 3 met the time at ss but decided one of its two 10 mV tests wrong
  in E0 and in E1 at ff and -40 C, because its memory put the edge samplers'
  rising threshold above 10 mV. Attempt 5 has the same memory and was not
  run further. In attempt 4 at ss the output q, which carries the
  demultiplexer, the detector and the wire, rose last, 56 ps after q_b fell.
  At ff and -40 C attempt 4 took 140.6 ps with no wrong decision.

Fix
  Attempt 4 is kept. Through signoff's own corner headers it misses 200 ps
  at ss at both temperature ends, most at -40 C, which the attempts above
  did not read, and the row stays listed as unmet with its figure. Faster pull-ups and a
  wider tail both raise the edge samplers' memory at ff and -40 C past what
  10 mV can overcome, so the next step is a StrongARM that splits sooner at
  ss, or a lighter load on q.

Results
  The table gives the sampler bench on the kept sampler, run by signoff sim
  on the schematic at commit 1851516 (ss) and 25b58ae (ff and tt), which
  hold the same sampler and bench. Each run judges eight 10 mV tests and
  twelve 100 mV decisions.

  ======  =======  ==============  ===============  =============
  Corner  Temp     Worst time      Wrong decisions  Common mode
  ======  =======  ==============  ===============  =============
  tt      -40 C    177.9 ps        0                1.607 V
  tt      105 C    165.1 ps        0                1.511 V
  ss      -40 C    244.4 ps        0                1.525 V
  ss      105 C    211.2 ps        0                1.435 V
  ff      -40 C    139.6 ps        0                1.685 V
  ff      105 C    138.4 ps        0                1.582 V
  ======  =======  ==============  ===============  =============

Offset spread
  The low-threshold input pair of attempt 1, kept in attempt 4, widens the
  sampler's offset spread. The sizing deck benches/sizing/sampler_offset.spice
  (30 fixed mismatch seeds at tt, a rising ramp of 0.5 mV a clock, run by hand
  outside CI) gives the table's figures. No row holds the offset yet, and it
  stands in signoff/pending against the plan's 10 mV sigma.

  ==========================================  ======  =======
  Sampler                                     Mean    Sigma
  ==========================================  ======  =======
  NAND latch, standard pair (commit a53554a)  5.9 mV  9.1 mV
  kept latch, low-threshold pair              1.0 mV  12.7 mV
  kept latch, standard pair                   3.9 mV  9.1 mV
  ==========================================  ======  =======

Source
  The attempts are schematic runs by hand outside CI, through benches/sampler.py with a copy
  of the deck that also saved D0's inner nodes, on device headers for ss at
  1.71 V and 105 C and ff at 1.89 V and -40 C written by hand rather than
  signoff's, and the model bench's sampler deck for the memory as in the D0
  clock-load failure note.
