======================================
Model bench four times over its budget
======================================

Symptom
  The model bench at tt took 30.3 CPU minutes and 31.6 minutes of wall
  time against a budget of 8 CPU minutes, with every stage run one after
  another. The lane bench repeats the same block runs and adds its check
  run and its 219-bit lane run.

  The following table gives each stage of the model bench at tt.

  ============================ ============ =========== ============
  Stage                        ngspice runs Before (s)  Pooled (s)
  ============================ ============ =========== ============
  Ring table, 53 points        2, then 7    1290        1322
  Monitor, five codes          5            288         108
  Samplers                     1            64          68
  Hysteresis and linear stages 1            29          29
  Detector latency             1            30          29
  Front end, preamp, summer    3            20          20
  Model                        0            100         99
  Total                                     1820        1675
  ============================ ============ =========== ============

Cause
  A ring run simulates the ring with its clock buffer, samplers, monitor
  and the flip-flop clock gates as capacitance, about 23 CPU seconds a point
  for 11 ns and 31 s for the 15 ns of the lowest bands. The table needs 48
  grid points, an integ probe, the up and dn probes and two checks. The
  monitor's full search ran about six staircases of 58 clocks a code.

Fix
  Partly. The bench runs its jobs in a pool of DATCOR_JOBS worker processes
  (3 by default), each with one ngspice or model process at a time: the
  front-end chain, the detector latency, each monitor code, the ring table
  in sessions of at most nine points, and the five model runs. Each worker
  measures its own CPU time. At tt the parameter file came out identical to
  the serial bench's except for the monitor thresholds, every printed figure
  was the same, and the bench took 15.7 minutes of wall time on two jobs.

  The monitor codes use a quick search with two staircases (monitor bench
  runtime failure note), which gave each threshold within 2 mV of the full
  search. No model row reads the monitor thresholds, which the model uses
  only in its margin scan.

  At ss, on one job, the bench took 23.3 CPU minutes (ring table 18.5,
  monitor 1.5) and gave the figures of the CI run's ss column. The quick
  search found codes 48 and 63 at 126.2 and 237.3 mV, against 126.6 and
  238.0 mV from the full search (model monitor codes failure note).

  The bench still costs 23 to 28 CPU minutes a corner, 18 to 22 of them in
  the ring table. The budget of 12 needs ring points about four times cheaper.
  The ring table's grid was left alone, because its check already reads
  0.093% at tt (ring table fine bend failure note).

Source
  CPU and wall times printed by the model bench at tt through signoff sim,
  on the schematic, outside CI, on a machine shared with other jobs:
  commit 117b692 on one core (/work/runs/model/base_tt), commit b533ece
  with DATCOR_JOBS=2 at tt (/work/runs/model/new_tt) and commit dfc7bd2
  with DATCOR_JOBS=1 at ss (/work/runs/model/ss).
