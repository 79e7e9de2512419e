====================================
CI over its wall and CPU time budget
====================================

Symptom
  The whole CI run of commit e7e4a72 took 57 minutes on 8 cores and 321 CPU
  minutes, against 30 minutes and 200 CPU minutes. The six lane runs cost
  27 to 30 CPU minutes each and the three model benches 12 to 13, and the
  ring fault reruns the model bench at every corner.

  The following table gives the model bench of commit d8720a9 at tt on
  three jobs, stage by stage.

  ============================ ============ ========== ==========
  Stage                        ngspice runs CPU (s)    Share
  ============================ ============ ========== ==========
  Ring table, 53 light points  7            422        50%
  Monitor, five codes          5            135        16%
  Model runs                   0            99         12%
  Samplers                     1            72         8%
  Hysteresis and linear stages 1            40         5%
  Detector latency             1            36         4%
  Ring clocks, one point       1            22         3%
  Front end, preamp, summer    3            26         3%
  Total                        19           850
  ============================ ============ ========== ==========

Cause
  A light ring point costs about 8 CPU seconds, almost all of it in the
  transient (about 1400 steps at the 5 ps cap), so the table's cost follows
  its point count. The grid held 12 bands by fine codes 0, 85, 170 and 255,
  because it was read linearly and the frequency bends over both codes.
  The lane bench repeats every block run except the model runs before its
  own transistor runs, so each ring point is run twelve times in a whole
  CI run (three model benches, three fault reruns and six lane runs).

Fix
  The ring table is read over its bend. In each grid band it is read as a
  polynomial through the fine codes (a parabola through three, a cubic
  through four), and the results are read the same way over the grid
  bands of the band's own segment. A segment ends where fine's weight
  steps (bands 8, 16 and 24), and the table is never read across one. The
  model (params.json key ring.band_steps) and the bench's table_frequency
  read it alike. Fine is now taken at 0, 128 and 255, so the grid has 36
  points and the table 41 (three probes and two checks included). The
  probe moved from fine 170 to 128, so ring_up_pct and ring_dn_pct moved
  (1.194 to 1.173% and -1.169 to -1.155% at tt).

  Extra ring points were run at each corner with the model bench's header
  and netlist: the fine codes missing from one grid or the other at every
  grid band, four fine codes off the grid at six grid bands, and five at
  six bands between them. The following table gives the error of three
  readings of the table against those points (66 to 78 of them), the
  worst first and then the RMS.

  ================================= ======== ======== ========
  Reading                           tt       ss       ff
  ================================= ======== ======== ========
  Linear, fine 0, 85, 170, 255      -0.173%  -0.165%  -0.177%
  Same, RMS                         0.077%   0.075%   0.082%
  Bend, fine 0, 85, 170, 255        -0.022%  0.020%   0.020%
  Same, RMS                         0.008%   0.009%   0.008%
  Bend, fine 0, 128, 255            -0.073%  0.059%   0.088%
  Same, RMS                         0.031%   0.026%   0.038%
  ================================= ======== ======== ========

  The worst errors of the three-code reading lie in bands 24 to 31 at
  fine 42 and 212, where the bend over fine holds a cubic part. The codes
  that the model locks at lie near fine 128 at every corner, where that
  reading is close to the grid. The linear reading of the old grid at band
  21 and fine 42 came out exactly as the bench's own check (0.092%, 0.084%
  and 0.109%), so the extra points ran as the table's own do.

  The following table gives the model bench before and after the change,
  one corner at a time on three jobs.

  ========================== ============= ============= =============
  Figure                     tt            ss            ff
  ========================== ============= ============= =============
  Ring points                53, 41        53, 41        53, 41
  Ring table CPU (s)         422, 354      413, 366      393, 325
  Bench CPU (s)              850, 807      808, 785      890, 757
  Bench wall time (s)        329, 349      314, 324      356, 301
  ring_table_check_pct       0.092, 0.029  0.084, 0.026  0.109, 0.036
  lock_time_us               55.9, 55.9    55.9, 55.9    67.0, 67.0
  lock_failures              0, 0          0, 0          0, 0
  Codes (band, fine, integ)  15 127 32,    29 116 35,    2 117 35,
                             15 128 32     29 116 32     2 118 32
  jitter_tolerance_uipp      4.575, 4.538  4.425, 4.388  4.650, 4.613
  ========================== ============= ============= =============

  The ring table lost 12 of its 53 points, but its CPU time fell by 11 to
  17% instead of 23%, because a point took 7.4 to 8.0 CPU s before and 7.9
  to 8.9 s after on a machine whose load from other jobs rose between the
  runs. Stages that the change leaves alone moved by -21 to +18% between
  the two runs at a corner (the samplers at ff took 96 s before and 76 s
  after), so the bench totals carry that spread. Over a whole CI run
  the change removes 144 ring points (12 in each of three model benches,
  three fault reruns and six lane runs), about 19 CPU minutes at 8 s a
  point, which is an estimate, not a measured run.

  The lane bench ran once with the new table, at ss on two jobs. It met
  every lane row, with 0 errors in 127 compared bits and a ring error of
  -0.025% at band 29, fine 116 and integ 32 (0.064% at band 29, fine 116
  and integ 35 in the CI run). Its 150 mVppd case was stopped when it
  began and gave no figure. The following table gives its CPU time.

  ========================== ========= ========
  Stage                      CPU (s)   Share
  ========================== ========= ========
  Block runs                 668       40%
  Ring table, 41 points      347       21%
  Check run, 44 bits         209       13%
  Lane run, 219 bits         776       47%
  Ring check and model eye   8         0.5%
  Total                      1662
  ========================== ========= ========

  The ring table is part of the block runs. The bench took 22.6 minutes of
  wall time.

  The ring fault (band3 and band4 swapped at the ring's pins) was run
  through the model bench at tt with the new table. It is still caught,
  because three lock runs did not lock and lock_time_us read the 121 us
  time-out. The new reader also gave those three failures on the fault's
  older table of four fine codes.

  Three other cuts were measured and left alone. The monitor at three
  codes instead of five would save about 50 CPU seconds a bench, but a line
  through codes 0, 32 and 63 misses the measured thresholds at codes 16 and
  48 by up to 2.4 mV, so it would not give the same figure. The sampler
  run's aperture sweep of 41 edges finds its boundary at the middle edge at
  tt and could be narrowed to save about 15 CPU seconds, but it would lose
  its reach at the other corners. The ring run's hold and reading time set
  the cost of a point and were kept as the note on ring runs read before
  the bias rails settle gives them.

  Three cuts that share nothing between benches followed. The ring fault
  now aims at model_lock_typical, the model's lock time held at the
  typical corner alone, so it reruns one model bench instead of three. The
  monitor's five codes are measured only when a margin scan is asked,
  because its bits reach nothing in the logic but the margin counter.
  Without them the model holds the monitor bit at 0, and a unit test gives
  the same lock and tracking with and without the thresholds. The lane
  bench runs neither the monitor nor the table's two off-grid checks, and
  its ring table holds only the codes that its one lock asks for. The model
  runs in eye mode on a partial table and stops at the first code that the
  table lacks. That code is run alone, except that a second code in a band
  (the frequency search's first) has the band run at fine 0, 128 and 255.
  The lane's ring clock run moved to the probe codes (band 16, fine 128),
  because the model needs the clocks before it picks its codes.

  The model bench at tt on one job (commit 443bd0d) gave every figure of
  the CI run's tt column, with lock_time_us 55.92, codes 15, 139 and 31
  and jitter_tolerance_uipp 4.6125. It made 13 ngspice runs instead of 18
  and took 589 CPU s, against 1018 s in the CI run, of which the monitor
  took 219 s. The rest of the difference is the CI machine's load, since
  the samplers alone took 154 s there and 119 s here.

  The lane bench ran once at tt on one job (commit 4a4cf74), in its
  150 mVppd case, and was stopped before its plain case began. The model
  asked for band 0 and fine 0 (the codes before the logic's first clock),
  bands 16, 8, 12, 14 and 15 at fine 100 and then band 15 over the fine
  codes, and locked at band 15, fine 139 and integ 31 as on the full table.
  Every lane figure came out as in the CI run's tt column of the same case,
  among them 0 errors in 127 bits, ring_error_pct 0.00942, start_offset_ui
  0.1125, votes_toward_centre 8 and eye_width_error_pct 1.79. The
  following table gives the CPU time of the stages that changed.

  ========================== ================= =================
  Stage                      CI run (c1a82ff)  4a4cf74
  ========================== ================= =================
  Ring points                41                13
  Ring table CPU (s)         387               114
  Monitor CPU (s)            251               0
  Ring clocks CPU (s)        28                20
  ngspice runs               22                19
  Bench CPU (s)              2233              1538
  ========================== ================= =================

  The table's points now run one after another between the block runs and
  the check run, seven sessions of 7 to 25 CPU s, so a lane run on many
  cores takes about 90 s more wall time than before.

  The ring fault, run through the model bench at tt on a patched copy of
  commit 4a4cf74, missed model_lock_typical with three of 34 lock runs
  unlocked and lock_time_us at the 121 us time-out, in 619 CPU s.
  The whole CI run of commit 984cb34, with every cut above and the lane
  deck's 15 ps step, passed in a fresh clone in 66.6 minutes on 8 cores
  and 446.4 CPU minutes, against 115 minutes and 559 CPU minutes for
  commit c1a82ff. `make cost` on its folders gives the lane runs 22.2 to
  26.4 CPU minutes each, the model benches 11.4 to 11.6, the fault reruns
  20.4 in all (the ring fault's one model bench 10.2), the ring benches
  18.8 to 19.6 and the monitor bench 16.0. The sampler offset bench, new
  in that run, costs 55.2 CPU minutes over its 30 samples, and the logic's
  flow 26.9. The aim of 45 minutes and 300 CPU minutes is still missed,
  and ci_time stays pending.

Source
  Schematic runs outside CI through signoff sim, bench model, on three
  jobs, in /work/runs/ci on a machine shared with other jobs: model_tt,
  model_ss and model_ff (commit d8720a9), model_tt_new1, model_ss_new1 and
  model_ff_new1 (commit 2b7761b), the lane bench at ss on two jobs
  (lane_ss_new1) and the ring fault at tt (fault_tt_new1). The extra ring
  points ran through ring_runs with each run's header and netlist
  (sweep_tt, sweep_ss and sweep_ff). The fault's older table is the
  parameter file of an earlier ring fault run at tt in /work/runs/fault/tt,
  read by datcor_model with ring.band_steps added (fault_reader).
  The cuts above were run in /work/runs/modelcut on one job: the model
  bench at tt (model_tt_443bd0d), the lane bench's 150 mVppd case at tt
  (lane_tt150_command.log) and the ring fault at tt (fault_tt.log), whose
  patched copy of the tree is fault_tree.
