====================================
Linear stage with its inputs swapped
====================================

Symptom
  With the linear stage's input pair taking its gates the wrong way round,
  the summer eye at ss stayed at 0.61 UI and 220 mVppd, which passes both
  summer rows, and the model followed the reversed stage (design review
  V10). No row held the stage's sign or strength.

Cause
  The summer rows read an eye, which the hysteresis path alone still
  opens. Nothing read the linear path's own gain.

Fix
  The frontend bench turns the hysteresis stage's tails off and reads, on
  the extracted core driven by the preamp, the signed gain at 100 MHz from
  the core input to the linear stage's output (linear_gain) and to the
  summer output (linear_summer_gain), and the stage's -3 dB bandwidth. The
  rows frontend_linear_gain and frontend_linear_summer_gain require a
  positive gain of at least 0.7 V/V, half the 1.4 V/V that the stage is
  sized for, at each corner's own point and at its ends. Over the runs
  made the stage reads 1.17 to 1.58 V/V and the path to the summer output
  0.99 to 1.71 V/V (the low end from the 30-sample run at ff, 1.71 V and
  105 C).

  The deliberate bug tests/faults/linear_inputs_swapped.patch swaps the
  pair's gates in the layout script and in the schematic alike. Applied to
  a copy, redrawn with make gds and run through the frontend bench at ss
  (its own point and the four ends), it gave the figures below.

  .. list-table::
     :header-rows: 1
     :widths: 40 30 30

     * - Figure at ss, 1.71 V, 105 C
       - Design (commit 964eaa8)
       - Inputs swapped
     * - linear_gain (V/V)
       - 1.58
       - -1.58
     * - linear_summer_gain (V/V)
       - 1.70
       - -1.70
     * - linear_bandwidth_ghz
       - 2.92
       - 2.92

  The rows that fail are frontend_linear_gain, frontend_linear_summer_gain,
  frontend_linear_gain_ends and frontend_linear_summer_gain_ends (every
  point of the ends reads between -1.24 and -1.71 V/V). The preamp, offset
  loop and centre rows still pass, and the bandwidth rows read the same
  2.92 GHz as the design. The patch is a [[fault]] of the receiver's
  configuration, failing frontend_linear_gain.
