=====================================
Lane ring started near the eye centre
=====================================

Symptom
  The lane starts its ring away from the summer eye centre so that only the
  phase detector can bring the phase back. In the CI run of commit f3bcf86
  the start was placed 0.15 UI from the model's predicted eye centre, and
  the phase error at bit 2 was only 0.057, 0.014 and 0.058 UI at tt, ss and
  ff. A free ring drifts by about 0.06 UI over the settling window at ss,
  so a dead detector would have stayed inside the 0.1 UI bound on the first
  compared bit there (design review V8).

Cause
  The start inherited the model's error in the eye centre, which the runs
  below read as -0.063 UI at tt and -0.070 UI at ss. No row held the start
  offset, the detector's votes or the model's centre.

  With the start moved to the transistor eye centre a second cause showed.
  The detector's flops leave the operating point with up asserted, so the
  ring runs about 1% fast for its first two periods, before any data
  arrive. At ss this took 0.055 UI off the start
  by bit 2.

Fix
  The start is placed 0.15 UI from the summer eye centre that the check run
  measures on transistors, on the side toward which the free ring drifts
  (late for a ring slower than 750 MHz). A pilot run of the lane deck,
  stopped 8 bits after bit 2, shows where the start lands, and the captured
  ring state is moved by the difference. Three rows hold the start.

  =================== ================================ ==================
  Row                 Figure                           Limit
  =================== ================================ ==================
  lane_start_offset   phase error at bit 2, signed     at least 0.12 UI
                      toward the drift side
  lane_pull_in_votes  up less dn votes toward the      at least 8
                      centre over the settling window
  lane_centre_error   model's eye centre against the   within 0.1 UI
                      check run's
  =================== ================================ ==================

  Each vote moves ck0 by 1% of a 2 UI period, 0.02 UI, so a 0.15 UI start
  needs 7.5 net votes to reach the centre, and the free ring's drift adds
  to them because the start lies on its side.

Attempts
  The table lists the lane runs at ss (1.71 V, 105 C) made for this change,
  schematic lane with the extracted dual-path core, codes 29, 116 and 32
  from the model, each run with DATCOR_JOBS=1 and 127 bits compared. The
  free ring ran at 749.26 MHz, so the start was placed late (side +1), and
  the drift over the 32 periods of the settling window is 0.063 UI. The
  model's eye centre was 0.922 UI and the check run's 0.992 UI (centre
  error -0.070 UI) in every run.

  ======= ================================== ============ ======= ======= ===========
  Commit  Start                              Bit 2 (UI)   up, dn  Toward  First
                                                                          compared
                                                                          (UI)
  ======= ================================== ============ ======= ======= ===========
  7be5579 check run's eye centre             0.095        14, 7   7       0.006
  4994df8 as above, pilot with detector off  0.151 in the not run not run not run
          (shift -0.001 UI)                  pilot
  ccbfd04 as above, pilot with detector on   0.145        16, 5   11      -0.020
          (shift +0.055 UI)
  ======= ================================== ============ ======= ======= ===========

  In the first run the start missed the 0.12 UI and 8-vote rows, which is
  how the detector's start-up showed. The pilot with the detector off
  landed where it was aimed, so the ring itself was not the cause, and that
  run was stopped before its lane deck. The third run meets every lane row
  with no errors in 127 bits. It cost 26.3 CPU minutes (block runs 8.2,
  check run 3.5, pilot 2.1, lane deck 12.2).

Other corners
  At tt (1.8 V, 27 C) the same bench at commit ccbfd04 was run outside
  signoff, with the header and netlist that signoff had written for the
  tt corner, DATCOR_JOBS=1. Codes 15, 128 and 32 from the model, free ring
  749.48 MHz (start late, drift 0.045 UI over the window), model eye centre
  0.859 UI against the check run's 0.922 UI (-0.063 UI). The pilot landed
  at 0.116 UI and moved the capture by 0.034 UI, and the start at bit 2 was
  0.145 UI, with 16 up and 5 dn votes (11 toward the centre), 0.007 UI at
  the first compared bit and no errors in 127 bits. The run cost 27.7 CPU
  minutes. The figures of the two runs are given in the following table.

  ==================== ========== ========== ==================
  Row                  ss         tt         Limit
  ==================== ========== ========== ==================
  lane_start_offset    0.145 UI   0.145 UI   at least 0.12 UI
  lane_pull_in_votes   11         11         at least 8
  lane_centre_error    -0.070 UI  -0.063 UI  within 0.1 UI
  lane_phase_error     -0.020 UI  0.007 UI   within 0.1 UI
  ==================== ========== ========== ==================

  A run at ff (1.89 V, -40 C) made the same way stopped in its sampler
  block run, before the model, because D0 never turned over on the 10 mV
  offset ramps. With the sampler's new latch and its model bench ramps of
  20 mV each way, the lane bench at ff (signoff sim at commit abf548f, before the
  ring's dump diodes) met every start row:
  0.149 UI at bit 2, 10 votes toward the centre, a centre error of
  -0.063 UI (model 0.758 UI, check run 0.820 UI), -0.022 UI at the first
  compared bit and no errors in 127 bits.

Held detector
  A copy of the project at commit 4994df8 with
  tests/faults/lane_detector_held.patch applied cuts the detector's outputs
  from the ring and holds up and dn low. It was run once at ss with signoff
  sim. Its pilot ran with the detector off, which with the outputs held
  gives the same start as the pilot of ccbfd04. The table gives its rows.

  ==================== ================= ================ =======
  Row                  Figure            Limit            Result
  ==================== ================= ================ =======
  lane_phase_error     0.216 UI          within 0.1 UI    missed
  lane_pull_in_votes   0 (up 0, dn 0)    at least 8       missed
  lane_start_offset    0.150 UI          at least 0.12 UI met
  lane_centre_error    -0.070 UI         within 0.1 UI    met
  lane_errors          0 in 127 bits     0                met
  ==================== ================= ================ =======

  The lane still received every bit 0.22 UI from the eye centre, so only
  the phase rows see a dead detector. The same copy's case with 150 mVppd
  plate pulses read 0.177 UI at the first compared bit and a start of
  0.111 UI, because the eye centre moves about 0.04 UI later with the
  smaller pulses while the start is aimed with the check run's full pulses.
  An earlier copy with the detector's output buffers tied off inside
  spice/bbpd.spice never reached its lane deck. The bench's detector
  latency run stopped it first ("the detector voted nothing where its
  samples call for up, dn, up, dn").

  The held detector is a recorded one-off run and not a fault of the
  configuration, because every fault reruns its bench at every corner and a
  lane run costs about 26 CPU minutes.

Source
  Lane bench figures (benches/model.py lane), schematic lane with the
  extracted dual-path core, runs named above.
