=====================================
Monitor bench over its runtime budget
=====================================

Symptom
  The monitor bench costs 11 to 15 CPU minutes a corner for its 64 codes and
  three falling thresholds, against 2 minutes in the plan. At ss a sweep
  takes about 77 transients of 50 to 70 clocks.

Cause
  Every transient spends 40 of its clocks on the reference settling, and
  most of the rest of the time goes into decisions close to the switch,
  which regenerate slowly. A single-copy deck costs about 0.08 CPU seconds a
  clock away from the switch and 1.2 s to load.

Fix
  None yet. Three faster schemes were run and none is in the bench.

  The following table lists what each scheme gave.

  ================================ ============================================
  Scheme                           Result
  ================================ ============================================
  Nine copies in one deck          25 times one copy's time (three, 4.4 times)
  Started taps, own start values   ss sweep stopped unfinished at 10 minutes
  Started taps, shared values      10 CPU minutes at tt, up to 7.2 mV off
  ================================ ============================================

  Each copy held its own bias, summer, D0 sampler and monitor. The started
  taps drifted by under 0.3 mV, and the thresholds were read with a rising
  staircase of 0.3 mV steps in one run a code, but a staircase near the
  switch costs 0.3 to 0.5 CPU seconds a clock. The shared start values took
  the coarse taps from one code and the fine taps from another, left steps
  from 2.5 to 12 mV at tt, and at ss found no threshold for code 57 after
  12 CPU minutes.

Source
  CPU times and figures of schematic runs at ss and tt outside CI: the
  threshold deck by hand (build/monitor_fast/exp) and the monitor bench
  through signoff sim, whose threshold folders are kept in
  build/monitor_fast (v1_ss_partial, v2_ss_failed and v2_tt).
