==================================================
Monitor threshold moved with the previous decision
==================================================

Symptom
  In the monitor bench at ss, a test decision that follows a low decision
  switches about 20 mV higher at the summer output than one that follows a
  high decision (18.6 mV at code 0, 18.3 mV at code 32, 19.3 mV at code 63).
  Near each switch the decisions also toggle from test to test over about
  3 mV. At tt the figures are alike (21.4, 18.3 and 19.1 mV). At ff the
  hysteresis is 27.7, 31.7 and 34.2 mV, and at code 0 the decisions after a
  high one toggle over 31.7 mV. A slow ramp therefore places the threshold
  according to its direction and to the decisions that preceded it.

Cause
  Not isolated. Near the switch the StrongARM still resolves within a
  quarter period, and the reference taps do not follow the decisions, so the
  memory is held in the state kept between decisions. The SR latch loading
  the StrongARM outputs unequally, as in the sampler's first latch, is the
  likely path and has not been confirmed by a run.

Fix
  None in the schematic yet. The bench places a clear low decision before
  every test, so its thresholds are those of a rising input, and it prints
  the hysteresis at codes 0, 16, 32, 48 and 63. Its presets sit 50 mV from
  the tests at the summer inputs (about 100 mV at the summer output),
  because 20 mV did not give a clear decision at ff. With this definition
  the spans and the monotonic count meet their rows at tt and ss.

  The model bench measures both thresholds at the same five codes, each
  test after a clear decision of the other sign, and the model's monitor
  decides against the rising or the falling one according to its last
  decision, so the margin scan carries the memory. In the logic bench, with
  20 mV of memory in the nominal table, the scan cases still pass.

  The model bench at ff (commit 25b58ae, schematic, the new sampler as D0)
  read the monitor's rising and falling thresholds at the summer output as
  the table gives. Its memory there is 42 to 50 mV, more than the 28 to
  34 mV of the monitor bench's runs at ff above, which had the earlier
  sampler as D0. The difference has not been looked into.

  ====  ==========  ===========  ========
  Code  Rising      Falling      Memory
  ====  ==========  ===========  ========
  0     -200.8 mV   -250.7 mV    49.9 mV
  16    -87.3 mV    -131.2 mV    43.9 mV
  32    20.2 mV     -21.5 mV     41.7 mV
  48    136.6 mV    87.1 mV      49.5 mV
  63    246.6 mV    198.4 mV     48.2 mV
  ====  ==========  ===========  ========

Source
  Schematic figures from the monitor bench (benches/monitor.py and
  benches/monitor_runs.py) at tt, ss and ff, run by hand through signoff sim
  outside CI.
