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
  None yet for the monitor bench. Four faster schemes were run. Only the
  quick search is used, and only by the model bench for its five codes.

  The following table lists what each scheme gave.

  ================================ ============================================
  Scheme                           Result
  ================================ ============================================
  Nine copies in one deck          25 times one copy's time (three, 4.4 times)
  Started taps, own start values   ss sweep stopped unfinished at 10 minutes
  Started taps, shared values      10 CPU minutes at tt, up to 7.2 mV off
  Quick search, two staircases     19 to 28 CPU s a code at tt, within 2 mV
  ================================ ============================================

  Each copy held its own bias, summer, D0 sampler and monitor. The started
  taps drifted by under 0.3 mV, and the thresholds were read with a rising
  staircase of 0.3 mV steps in one run a code, but a staircase near the
  switch costs 0.3 to 0.5 CPU seconds a clock. The shared start values took
  the coarse taps from one code and the fine taps from another, left steps
  from 2.5 to 12 mV at tt, and at ss found no threshold for code 57 after
  12 CPU minutes.

  The quick search (quick_thresholds) starts a 17-step staircase of 7.5 mV
  steps at the summer inputs from the ideal ladder after 8 clocks, and then runs one settled
  17-step staircase across its bracket with 2 mV of margin each side. Its
  steps of about 1.5 mV at the summer output are finer than the band of
  4 to 8 mV over which decisions toggle near the switch, and the full
  search's answer moves within that band with the time at which the
  switch is met. Against the full search at tt it gave codes 0, 16, 32, 48
  and 63 within 0.64, 0.28, 0.24, 1.96 and 0.73 mV, for 108 CPU seconds
  against 288. The monitor bench keeps the full search, because its step
  figures compare codes about 7 mV apart, where 2 mV a code would show.

Source
  CPU times and figures of schematic runs at ss and tt outside CI: the
  threshold deck by hand (build/monitor_fast/exp) and the monitor bench
  through signoff sim, whose threshold folders are kept in
  build/monitor_fast (v1_ss_partial, v2_ss_failed and v2_tt). The quick
  search's figures come from the model bench at tt with commit 117b692
  (full search) and b533ece (quick search), through signoff sim, outside CI.
