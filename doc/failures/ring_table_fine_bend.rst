================================================
Ring table off by up to 0.08% between its codes
================================================

Symptom
  The lane's ring error, the ring at the codes handed over by the model
  against the model's table, was -0.079% at tt (band 15, fine 126, integ 32)
  and 0.084% at ss in the lane runs of the DATCOR overview (section 2.1),
  against a limit of 0.1%. The table's own off-grid check
  read 0.093% at tt (band 21 and fine 42, 814.31 MHz against 815.06 MHz).

Cause
  The table is read linearly over fine codes 85 apart, and the frequency is
  convex in fine, so the table reads high between its codes by up to about
  0.08% in the middle of an interval. The ring runs at band 15 and integ 32
  gave the following.

  ====== ============ =============== ==================
  Fine   Ring (MHz)   Linear reading  Cubic over 4 codes
  ====== ============ =============== ==================
  85     727.1664     on the grid     on the grid
  106    738.2785     -0.053%         0.002%
  126    749.0377     -0.079%         -0.006%
  127    749.5884     -0.079%         -0.005%
  148    761.2258     -0.060%         -0.004%
  170    773.7405     on the grid     on the grid
  ====== ============ =============== ==================

  At ss the model locked at band 30, which lies between the grid's bands 27
  and 31, and the lane's ring error was 0.067% with the other sign. Ring
  runs at fine 104 and integ 32 (ss, 105 C, 1.71 V) split it into the
  band reading, which reads 0.072% low because the frequency bends over
  the four band codes, the fine bend, which reads about 0.02% high, and
  the integ reading, which extrapolates the step from 31 to 32 as 0.023%
  where the ring moved 0.012%.

  The error is the table's alone. The lane's ring error compares two
  ring_runs sessions, and a ring_runs point gave the same frequency to seven
  digits whether it ran in the table's session or alone (727.1664 MHz at
  band 15 and fine 85), so neither the lane deck's step control nor the
  session's order enters it. The table's check at band 21 and fine 42
  reads low, so the band reading adds an error of the other sign there.

Fix
  The table is now read along its bend over fine and over the grid bands
  of each segment between the fine weight's steps, in the model and in the
  bench's table_frequency alike, with fine taken at 0, 128 and 255. The
  table's own check fell to 0.029, 0.026 and 0.036% at tt, ss and ff
  (CI time failure note, which gives the runs).

Source
  Schematic figures at tt from the model bench of commit b533ece
  (signoff sim, bench model, run folder new_tt) and one ring_runs session
  at band 15 with that run's header, netlist and ngspice start-up file
  (smoke/ring_b15e), and the lane bench and one ring_runs session at ss
  with commit dfc7bd2 (lane_ss and smoke/ring_ss30), outside CI, on
  /work/runs/model.
