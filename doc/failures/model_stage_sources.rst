=====================================
Front-end block runs on ideal sources
=====================================

Symptom
  The model bench drove the hysteresis and linear stages through 50 ohm and
  the summer through 50 ohm from ideal levels, against real sources of
  about 320 to 380 ohm (the preamp) and 1.2 kohm (the stages). Its summer
  run used the summer's schematic, which lost its wire loads when the core
  was drawn. The core bench biased the core with an ideal 75 uA and drove
  it through 300 ohm (design review V13).

Cause
  The decks were written before the core was drawn and kept their
  stand-in sources afterwards.

Fix
  The preamp transfer run reads the preamp's output impedance on an
  unloaded copy with its offset loop held, and the stage run drives the
  extracted core through it. The summer run flips the whole extracted core
  from the same source and fits the summer's step as two poles to its
  inputs and output. The core bench takes the bias block and the preamp
  schematics with the loop held, and drives the plates. The monitor bench
  and the model's monitor runs still drive the summer's schematic.

  The following table gives the source and the fit at each corner.

  ====== ============ ============= ============== ==============
  Corner Source (ohm) Source (fF)   Poles (ps)     Fit error (%)
  ====== ============ ============= ============== ==============
  tt     324.5        29.6          16.0, 16.0     1.14
  ss     381.9        31.2          16.5, 16.75    1.31
  ff     272.1        28.0          13.0, 20.0     1.24
  ====== ============ ============= ============== ==============

  The model's figures moved as the next table shows (before, then after).
  The eye centre moved 26 to 31 ps later at every corner.

  ====== ================ ================ ================== ================
  Corner Lock time (us)   Eye width (UI)   Eye height (mV)    Eye centre (ps)
  ====== ================ ================ ================== ================
  tt     55.92, 55.92     0.891, 0.875     490.0, 490.0       562.5, 588.5
  ss     56.60, 55.92     0.859, 0.844     589.6, 589.5       604.2, 630.2
  ff     67.06, 67.06     0.906, 0.906     413.2, 413.2       505.2, 536.5
  ====== ================ ================ ================== ================

  The lane at ss then compared as follows with the transistors (before,
  then after): eye width error 7.84 and 5.88%, eye centre error -0.055 and
  -0.016 UI, with the transistor summer eye at 0.797 UI and 561 mV in both
  and 0 errors in 127 bits.

  Part of the centre's move came from the new stage run itself. Its linear
  step was read against the source's voltage, so it held the RC of the
  source and the core's input on top of the preamp's response, which the
  transfer run measures with that load already. With the CI run's linear
  step put back into the new parameters, the model's eye centre moved back
  by 15, 21 and 16 ps at tt, ss and ff, and the summer and hysteresis waves
  each accounted for 5 to 10 ps. The linear step is now read later by the
  input's lag, the area above its normalised step (34.5 ps at tt). The
  model bench at tt with that change gave a lock time of 55.92 us and an
  eye of 0.891 UI and 490.0 mV centred at 572.9 ps (562.5 ps before, 588.5
  ps without it), with every model row met. The model bench at ss and ff
  and the lane at ss have not been run with it.

  The core bench gave the following figures with the real bias and source,
  against the CI run of commit c1a82ff in brackets.

  ====== ====================== ======================
  Corner Window (mV)            Smallest pulse (mV)
  ====== ====================== ======================
  tt     82.98 (84.36)          62.84 (60.45)
  ss     83.14 (83.68)          68.68 (68.11)
  ff     82.32 (82.66)          58.02 (55.10)
  ====== ====================== ======================

Source
  Model bench at tt (commit 2c47b8c) and at ss and ff (commit 0e83b0a),
  run by signoff sim on the extracted core and the schematics of the other
  blocks, against the CI run of commit c1a82ff. Core bench at tt, ss and ff
  (commit 2c47b8c, extracted core). The model bench at tt with the lag
  correction ran at commit 33af690. Lane at ss (commit 0e83b0a, one
  job), schematics with the extracted core, 127 compared bits. Model eyes
  with parts swapped run by the model's eye mode on the benches' parameter
  files.
