=====================================
Model bench stopped on a failed lock
=====================================

Symptom
  A ring table on which the logic could not lock stopped the model bench
  with an error ("the model failed 1 of 33 lock runs", or "datcor_model
  failed (1)" when the nominal lane missed its lock), so signoff judged no
  model row and a circuit fault that must fail the lock row crashed the
  bench instead.

Cause
  The bench raised on any lock failure, and read an exit status of 1 from
  the model as a crash, although the model's lock and eye modes print all
  their figures before they exit 1 for a lane that did not lock.

Fix
  The bench reads the figures of an exit status of 1 and exits 0. The lock
  time is the longest of the nominal run and the 33 band runs, and a run
  that does not lock counts at the model's time-out of 150 us.
  lock_failures counts the band runs that did not lock, and
  lock_nominal_locked tells whether the nominal lane locked. A tracking run
  that finds no lock prints no figures, so its rows fail as missing, and
  the tolerance and eye runs print what they give.

  With every ring frequency of the nominal tables halved, the bench exited
  0 with the following figures.

  ====================== ==========================================
  Figure                 Value
  ====================== ==========================================
  lock_time_us           150 (the nominal lane's time-out)
  lock_failures          0 of 33 band runs
  lock_nominal_locked    0
  jitter_tolerance_uipp  0
  errors_plus_300ppm     not printed (no lock before tracking)
  model eye              0.969 UI, 480 mV, at band 31 and fine 255
  ====================== ==========================================

Source
  model_runs of benches/model.py on the nominal tables of tests/cases with
  every ring frequency halved, outside signoff (/work/runs/model/lockfail).
