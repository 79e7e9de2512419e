=========================================
Linear stage bandwidth short at ss, 105 C
=========================================

Symptom
  The frontend bench reads the linear stage's bandwidth from the core
  input to its summer input, on the extracted core driven by the preamp.
  At ss, 1.71 V and 105 C it is 2.92 GHz against the 3 GHz of the plan.
  Every other point of the ends reads at least 3.18 GHz (ss, 1.71 V,
  -40 C), and the gain is positive everywhere (1.21 to 1.58 V/V).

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

  Over the 30-sample mismatch run at tt the bandwidth spans 3.24 to
  3.79 GHz and the gain 1.17 to 1.43 V/V, and at ff, 1.71 V and 105 C
  3.51 to 3.93 GHz. Runs: frontend bench at commits 141e988, 964eaa8 and
  ea1299d, all with the same figures for this stage, which the preamp
  changes between them do not reach.

Cause
  Not isolated. The stage's poles sit on its 2.0 kohm latch loads and
  1.2 kohm output loads, both res_high_po, which the slow corner sets high
  while it slows the devices. The gain at the same point is the highest of
  the corner (1.58 V/V), which points at a weaker negative feedback pair,
  whose tail comes partly from a res_high_po reference.

Fix
  None yet. The stage is part of the drawn dual-path core, which is signed
  off on its own, and a change to it needs a new layout and its own run.
  The rows frontend_linear_bandwidth and frontend_linear_bandwidth_ends
  stay in signoff/pending with this figure.
