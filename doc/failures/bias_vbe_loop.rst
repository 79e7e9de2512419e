==============================
Vbe/R loop stuck at the supply
==============================

Symptom
  In the first Vbe/R reference of the bias block the amplifier's output sat at
  the supply, and the resistor saw 0.55 V against a Vbe of 0.78 V at tt and
  27 C (0.41 V against 0.88 V at ss and -40 C). The current was 30 to 50% low
  and followed neither Vbe nor the resistor.

Cause
  A pfet_01v8 of L 1 um needs about 1.27 V of Vsg at 2.5 uA/um. A pfet input
  pair at 0.6 to 0.9 V would need its tail above the supply, and the pfet
  diode on the follower's drain left the follower in triode.

Fix
  The amplifier takes a low-threshold nfet pair on a tail mirrored from the
  core's nfet, the follower is a 10 um low-threshold nfet, the diode and its
  mirror are low-threshold pfets, and the branch runs at half the current
  (100 kohm, about 7.8 uA). The resistor then sits within 2% of Vbe at tt over
  -40 to 105 C and within 3% at ss and -40 C, and nbias_cml and nbias_hys are
  unchanged at every corner.

Source
  Schematic figures from operating points of the bias block alone at tt, ss
  and ff and -40, 27 and 105 C (build/clock/bias), outside CI.
