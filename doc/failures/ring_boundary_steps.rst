===============================================
Band steps too large at the diode boundaries
===============================================

Symptom
  The ring bench read band steps from band 0 to 1 and from 16 to 17 only,
  and fine steps at bands 0 and 31. Across the boundaries where band3 and
  band4 also switch the fine and integ diodes the steps were larger:
  design review V9 gives 4.82, 5.04 and 4.35% from band 23 to 24 at tt, ss
  and ff (worst at -40 C), up to 3.99% from 7 to 8 and 3.68% from 15 to
  16, against 3.5%, and a fine step of 0.1004% at band 24 at ss and -40 C,
  against 0.1%. A ring_runs session at ss and -40 C with the ring as it
  stood read the figures of the first table.

  ============  =========  =========
  Step          Band       Fine
  ============  =========  =========
  0 to 1        3.38%
  7 to 8        3.99%
  8 to 9        2.26%
  15 to 16      3.69%
  16 to 17      3.25%
  23 to 24      5.09%
  24 to 25      1.92%
  30 to 31      1.38%
  band 24                  0.0985%, 0.1018%
  ============  =========  =========

  The fine figures are the mean steps over codes 0 to 128 and 128 to 255.

Cause
  Fine and integ are fed back from the ring's own current, so the ring
  current is the band DAC's current times 1 / (1 - g), where g is the share
  that fine, integ and the proportional segments return to ctlp. Band3 and
  band4 switch units out of the fine and integ diodes, which raises g. At
  fine's hold code (100) the gain rose by about 2.6, 3.4 and 5.3% of the
  current across bands 7 to 8, 15 to 16 and 23 to 24, on top of the DAC's
  own step of one or two units. The bench's two step pairs never crossed a
  boundary.

Fix
  The band DAC's bits that switch at the boundaries carry fewer units, sized
  at the hold code: band3 7.5 units (seven units and a half unit made of two
  units in series), band4 15 units and the upper-half band3 bit 7 units, against
  8, 16 and 8. The lower current at band 24 raises fine's step there (design
  review W3), so the fine diode's top quarter grew from 109 to 121 units,
  with 206, 181 and 146 units below band 8, 16 and 24 (218, 181 and 146
  before). The ring bench now reads band steps from bands 0, 7, 8, 15, 16,
  23, 24 and 30 to the band above and fine at bands 0, 7, 8, 15, 16, 23, 24
  and 31, at -40, 27 and 105 C, stops on a band step that is not positive,
  and stops if the logic's FINE_HOLD differs from the code that the units
  were sized at.

  The bench's lock follows the logic's counts, so that it finds the codes
  that the logic finds. Band is searched from band 16 at the hold code,
  keeping a bit while the 128-cycle count of the word clock is below 128.
  Fine's binary search over 256-cycle windows ends at the highest code
  that counts below 256, which the bench finds by bracketing, because fine
  rises with its code wherever the bench reads it. The trim then runs as
  the sequencer's does, over 1024-cycle windows, moving fine by the count
  error times FINE_STEP (83, in units of 1/64), halved at each reversal,
  until a window is within one count. A frequency between two whole counts
  is read as the nearer count, where the logic reads either one according
  to the phase of its window. The settling cycles and time-outs are not
  mirrored.

  The second table lists the attempts, each run at ss and -40 C in a
  ring_runs session with the same points as the first table.

  ==========================================  =======  =======  =======  =======  ===============
  Band DAC and fine diode                     7 to 8   15 to    16 to    23 to    Fine at band 24
                                                       16       17       24
  ==========================================  =======  =======  =======  =======  ===============
  Unit halved (diode of 8, every weight       2.70%    2.84%    3.34%    2.75%    0.1022%
  doubled), 7.5, 15 and 6.5 units, fine 112
  Half unit of two units in series,           2.42%    2.97%    3.36%    2.23%    0.0996%
  7.5, 15 and 6.5 units, fine 117
  Same, fine 121                                                         1.92%    0.0964%
  Same, upper-half band3 7 units (committed)  2.28%    2.96%    3.36%    2.50%    0.0944%
  ==========================================  =======  =======  =======  =======  ===============

  The halved unit moved band 0 by 1.5% at ff and -40 C (697.6 to
  708.3 MHz at the hold code), because the narrower current ran every
  unit at a lower overdrive, so the lowest band would have risen above the
  698 MHz that coverage needs at ff and 105 C. The stacked half unit leaves
  every other unit as it was. The committed row's figures come from the
  ring bench at ss (worst of three temperatures).

  The third table gives the ring bench with the committed ring, each figure
  the worst of -40, 27 and 105 C.

  ============================  ========  ========  ========  ==========
  Figure                        tt        ss        ff        Limit
  ============================  ========  ========  ========  ==========
  band step 0 to 1              3.113%    3.391%    2.845%    3.5% max
  band step 7 to 8              2.245%    2.283%    2.162%
  band step 8 to 9              2.121%    2.323%    1.922%
  band step 15 to 16            2.926%    2.959%    2.801%
  band step 16 to 17            3.047%    3.363%    2.709%
  band step 23 to 24            2.456%    2.497%    2.269%
  band step 24 to 25            1.854%    2.078%    1.585%
  band step 30 to 31            1.316%    1.489%    1.087%
  fine step, largest            0.0970%   0.0955%   0.0933%   0.1% max
  (band, temperature)           16, -40   16, -40   16, -40
  fine step, smallest           0.0639%   0.0675%   0.0528%   0.05% min
  (band, temperature)           31, 105   31, 105   31, 105
  fine step at band 24          0.0924%   0.0944%   0.0862%   0.1% max
  cover_low_worst_mhz           507.9     378.3     689.0     698 max
  cover_high_worst_mhz          1053.5    822.8     1311.9    804 min
  drift_headroom_pct            7.89      6.87      4.25      0 min
  integ_lsb_pct                 0.01997   0.01935   0.02087   0.02 max
  integ reach down, up          0.633,    0.614,    0.661,    0.6% min
                                0.625%    0.605%    0.654%
  up_step_pct, dn_step_pct      1.015,    0.978,    1.063,    0.8 to 1.2
                                -1.003    -0.972    -1.044
  dn_toggled_step_pct           -0.557    -0.509    -0.603    -0.4 to -0.6
  max_freq_mhz                  1133.6    845.1     1434.6    1600 max
  quadrature_error_ui           0.0130    0.0156    0.0107    0.02 max
  duty_pct                      50.09     50.76     50.37     48 to 52
  lock band, fine               15, 139   31, 118   2, 112
  CPU                           16.9 min  15.0 min  17.0 min
  ============================  ========  ========  ========  ==========

  Two ring rows miss at ff: the integ step (lock at band 2), as before the
  change (integ step and reach failure note), and the new row on dn
  toggled at the vote rate (proportional pulse failure note). The lock now
  follows the logic's counts, so the codes differ from earlier runs (15 and
  127 at tt, 30 and 110 at ss, 2 and 118 at ff).

  The bench reads 141 to 146 ring points a corner in 29 to 34 ngspice
  runs, against 66 to 70 points before, and costs 15.0 to 17.0 CPU minutes
  a corner against 7.1 to 7.7, where the plan gives 6. Most of the rise is
  the 37 points at each of three temperatures in its first batch (13 band
  points at the hold code and 24 fine points) against 10, and the toggled
  dn point, which runs 104 ns. The first runs with the ring of commit
  c7573c9 took 16.5, 17.3 and 17.2 CPU minutes at tt, ss and ff on the
  same shared machine.

Source
  Schematic figures. The first two tables come from ring_runs sessions
  with the bias block, ring, clock buffer, sampler and monitor netlists and
  the model header of benches/header.sh (/work/runs/ring/explore), outside
  CI. The third comes from `signoff sim signoff/datcor.toml ring` at tt, ss
  and ff with commit 8f8b9aa (/work/runs/ring/b4_tt, b4_ss and b4_ff),
  whose ring is that of commit c7573c9; the earlier runs of c7573c9 are in
  b1_tt, b1_ss and b2_ff. CPU is the whole command's user time.
