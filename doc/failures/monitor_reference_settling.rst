==================================================
Monitor threshold drifted after the start of a run
==================================================

Symptom
  With two clocks of settling, a staircase of test levels at code 57 (ss)
  gave decisions that followed the position of each test in the run more
  than its level, and the search did not converge.

  With the 40 clocks of settling now used, the thresholds still move with the
  length of the hold. At ss, 150 clocks moved code 0 from -222.2 to
  -223.4 mV, code 57 from 192.1 to 196.2 mV and code 63 from 235.9 to
  240.5 mV, so both spans grow by 1 to 5 mV with a longer hold.

Cause
  Every transient starts from the operating point, and the clock's kick then
  moves the four reference taps. Their summed difference grew by 2.5 mV
  (1.7%) with a time constant of about 17 ns, which moved the threshold by
  about 3 mV during the tests.

  The kick lowers every tap by about 20 mV while the clock is high. Once the
  kicks have settled, a tap's average over a clock equals its operating
  point, so its level before each rising edge ends about 11 mV above the
  operating point (code 57, ss). The difference between the taps settles
  within 40 clocks, but their common level settles through the whole ladder
  with a time constant of roughly 100 to 150 ns, and after 40 clocks it has
  covered only about a quarter of the way.

Fix
  Every run holds the input at its preset level for 40 clocks (53 ns) before
  the first test.

  The bench keeps this hold, so its figures are those of a monitor clocked
  for about 53 ns rather than in steady clocking. Taps started from the
  operating point raised by the kick's mean over a clock, and by the extra
  charge lost on the first clock, moved by about 0.3 mV over the 40 clocks
  after the first four at codes 0 and 57 (ss). Thresholds read after such a
  start with a rising staircase of 0.3 mV steps agreed with the present
  figures within 1 mV at codes 0 to 40, but moved by up to 2.7 mV with the
  staircase's start and length at code 56, so that method has not replaced
  the hold.

Source
  Schematic figures from the monitor bench's threshold deck at ss, run by
  hand outside CI. The longer hold and the started taps come from the same
  deck at ss (build/monitor_fast/exp, runs e1, e2 and e3), and the staircase
  figures from the monitor bench through signoff sim at ss
  (build/monitor_fast/v1_ss_partial and v2_ss_failed), all outside CI.
