=========================================
Linear stage bandwidth short at ss, 105 C
=========================================

Symptom
  The frontend bench reads the linear stage's bandwidth from the core
  input to its summer input, on the extracted core driven by the preamp.
  At ss, 1.71 V and 105 C it was 2.92 GHz against the 3 GHz of the plan.
  Every other point of the ends read at least 3.18 GHz (ss, 1.71 V,
  -40 C), and the gain was positive everywhere (1.21 to 1.58 V/V).

  .. list-table::
     :header-rows: 1
     :widths: 20 40 40

     * - Corner
       - Bandwidth over the ends (GHz)
       - Signed gain over the ends (V/V)
     * - tt
       - 3.26 to 3.91
       - 1.21 to 1.45
     * - ss
       - 2.92 to 3.40
       - 1.24 to 1.58
     * - ff
       - 3.76 to 4.84
       - 1.25 to 1.27

  Over the 30-sample mismatch run at tt the bandwidth spanned 3.24 to
  3.79 GHz and the gain 1.17 to 1.43 V/V, and at ff, 1.71 V and 105 C
  3.51 to 3.93 GHz. Runs: frontend bench at commits 141e988, 964eaa8 and
  ea1299d, all with the same figures for this stage, which the preamp
  changes between them do not reach.

Cause
  Wire capacitance of the drawn core on the stage's output and latch
  nodes. The same fixture as the frontend bench, run in ngspice with the
  schematic core in place of the extracted one, gives 6.20 GHz at ss,
  1.71 V and 105 C (7.25 GHz at tt) with the same 1.54 V/V of gain, and
  the extracted core 2.92 GHz. In the extraction lin_p and lin_n carried
  about 26 fF each and the latch nodes 22 to 23 fF, counting coupling to
  every net, with 5.8 fF between lin_p and lin_n and 4.6 fF between the
  latch nodes. Setting the extracted capacitors of one group to zero gave
  the following bandwidths at ss, 1.71 V and 105 C.

  .. list-table::
     :header-rows: 1
     :widths: 60 40

     * - Extracted capacitors removed
       - Bandwidth (GHz)
     * - none
       - 2.92
     * - on lin_p and lin_n
       - 3.82
     * - on the latch nodes
       - 4.37
     * - on the three tails
       - 3.20

  The tracks were long because the stage was placed with its pairs and
  tails between the summer and its loads: lin_p and lin_n ran 65 um on
  adjacent metal3 rows from the summer pair to the output loads at the far
  end, and the latch nodes 49 to 55 um from the isolating pair to the
  latch loads. The feedback tail is not the cause. Its current falls from
  46.8 uA at tt to 42.5 uA at ss, 1.71 V and 105 C, and the schematic
  keeps a bandwidth of twice the plan there.

Fix
  The devices and their sizes are unchanged, and the stage's current stays
  at 0.56 mA at tt (0.54 mA at ss, 1.71 V and 105 C) of its 0.8 mA. The
  layout places the stage as output loads, then the isolating, feedback
  and input pairs, then the latch loads, then the four tails and the
  reference resistor, so the output and latch nodes no longer cross the
  tails. The tracks of lin_p and lin_n shrink to 34 um and those of the
  latch nodes to 17 and 23 um. The extraction then gives lin_p and lin_n
  about 20 fF each (3.2 fF between them) and the latch nodes about 16 fF
  each (2.0 fF between them). The core grows from 205.7 to 212.1 um in
  width.

  Attempt 1, this placement, meets the rows. The figures below come from
  the extracted core at commit e762233.

  .. list-table::
     :header-rows: 1
     :widths: 20 40 40

     * - Corner
       - Bandwidth over the ends (GHz)
       - Signed gain over the ends (V/V)
     * - tt
       - 3.87 to 4.64
       - 1.21 to 1.45
     * - ss
       - 3.45 to 4.03
       - 1.24 to 1.58
     * - ff
       - 4.46 to 5.75
       - 1.25 to 1.27

  At the corners' own points the bandwidth is 4.24 GHz at tt, 3.45 GHz at
  ss and 5.75 GHz at ff. Over the 30-sample mismatch runs it spans 3.83 to
  4.46 GHz at tt and 5.04 to 6.12 GHz at ff, and the gain 1.20 to 1.43 V/V
  at tt. The core's own rows hold: the window is 84.4, 83.7 and 82.7 mV
  at tt, ss and ff, and the smallest flipping pulse 60.5, 68.1 and
  55.1 mV. With the planted swap of the input pair's gates applied to the
  new placement, the frontend bench at tt reads -1.31 V/V (-1.45 to
  -1.21 V/V over the ends), so that fault still fails its row.

Source
  Frontend bench at tt, ss and ff with their ends, hysteresis bench at ss
  and ff, core bench at ss and the signoff run of dualpath_core, all at
  commit e762233 on the extracted core. The schematic figures, the
  currents and the runs with capacitors removed come from ngspice runs of
  the frontend bench's fixture outside signoff, with the signoff
  extraction of commit d1508b3.
