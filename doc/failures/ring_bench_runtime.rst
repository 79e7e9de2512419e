=====================================
Ring runs slowed by their clock loads
=====================================

Symptom
  A ring session loaded like the lane, with the detector, divider and five
  demultiplexers on the clocks, took 64 CPU seconds a point for 11 ns.
  With those blocks as gate capacitance and the samplers and monitor as
  transistors, a point still took about 24 CPU s, and the ring bench cost
  about 25 CPU minutes a corner (72 points in 25 ngspice runs at tt)
  against the 6 minutes budgeted for it.

Cause
  The cost of a point follows the number of transistors that ngspice loads
  at each 5 ps step. The samplers and monitor hold more than 150 of them,
  and the bias block about 30, although none of them changes the ring's
  frequency. A run also spent 4.5 ns waiting for the ring to settle, and
  the slowest points still had not (see the note on ring runs read before
  the bias rails settle).

Fix
  Decks use KLU and keep a 5 ps step cap, because a 10 ps cap moved the
  frequency by 0.04%, close to a fine step. The flip-flop clock gates stand
  as capacitance (55, 23, 69 and 23 fF on ck0, ck90, ck180 and ck270, from
  about 1.7 fF per um of gate).

  A point that needs only its frequency runs a light deck. The sampler and
  monitor clock inputs stand as 74 fF on ck0 and 20 fF on the other clocks,
  and the bias block's output as a source at the level of its own
  operating point, solved once for each corner and temperature. Points with
  clock figures keep the real bias block, samplers and monitor. Every run
  holds the bias rails while the ring starts, reads the ring from 4 ns and
  stops at the edge that completes two periods of ck0 (three with clock
  figures). The ring bench asks for clock figures at the lock alone,
  brackets fine with pairs of codes, and runs two sessions at once.

  The first table gives the CPU time of 14 points at each corner's own
  temperature, over bands 0, 16 and 31, fine 0, 128 and 255, integ 0 and
  63, and up and dn, one session for each kind of run with two sessions at
  once.

  ==================================  ======  ======  ======
  Run                                 tt      ss      ff
  ==================================  ======  ======  ======
  loaded, read 4.5 to 11 ns           336 s   330 s   302 s
  light, read 4.5 to 11 ns            124 s   134 s
  light, held, two periods from 4 ns   86 s    89 s    87 s
  loaded, held, three periods          270 s   291 s   255 s
  ==================================  ======  ======  ======

  At the same reading time, the light deck moved the frequency by 0.0010%
  at most at tt and 0.0005% at ss. With the hold, the light and loaded
  decks agreed within 0.002%, and the loaded deck's quadrature error and
  duty cycle stayed within 0.0004 UI and 0.04% of the earlier runs. The
  frequencies moved by the settling bias of the earlier runs (0.007 to
  0.092% at tt, 0.012 to 0.160% at ss, 0.003 to 0.042% at ff).

  The second table gives the ring bench after the change, run by signoff
  sim at each corner.

  ========================  =========  =========  =========
  Run                       tt         ss         ff
  ========================  =========  =========  =========
  CPU                       7.6 min    7.1 min    7.7 min
  wall time                 4.3 min    4.0 min    4.4 min
  ring points               70         66         66
  ngspice runs              36         35         34
  ========================  =========  =========  =========

  An earlier run of each corner, with the same figures, took 7.3 to 7.8
  CPU minutes. Every ring row was met at tt and ss. At ff the integ step
  read 0.02085% against 0.02% and stays on the pending list.

Source
  Schematic runs outside CI on a machine shared with other jobs. The CPU
  times of the first table come from /work/runs/ring/compare, those of the
  second from `signoff sim` of the ring bench at tt, ss and ff
  (/work/runs/ring/tt_after, ss_after and ff_after, and the earlier
  tt_first, ss_first and ff_first), measured over the whole command.
