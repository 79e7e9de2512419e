===================================
Vbe/R current too flat for the ring
===================================

Symptom
  With the ring's current made of 88% Vbe/R and 12% constant-gm current, the
  old ring at band 16, fine 10 and integ 32 ran at 726, 758 and 775 MHz at -40,
  27 and 105 C at tt. With 94% Vbe/R it still ran 730, 757 and 767 MHz.

Cause
  The Vbe/R current falls by only a factor of 1.33 from -40 to 105 C, because
  res_high_po rises with temperature as Vbe falls less than the plan assumed,
  and the ring's frequency follows its starving current well below
  proportionally. Even a pure Vbe/R current leaves the ring a few percent fast
  when hot.

Fix
  The blend takes the constant-gm current with a negative weight. A 1 um nfet
  on the core's diode draws 3.9 uA from the nbias_ring diode, which is fed by
  46.8 uA of Vbe/R current at tt and 27 C, so the ring gets 109% Vbe/R less 9%
  constant-gm current. At the same codes the old ring then
  ran at 769, 778 and 767 MHz. What remains is the curvature of Vbe, about
  1.5% at tt. The Vbe/R copy was later cut to 37 uA so that the lowest band
  reaches below 698 MHz at ff and 105 C, which leaves 112% Vbe/R less 12%
  constant-gm current at 27 C.

Source
  Schematic figures from ring_runs sessions of the ring with the bias block,
  clock buffer, samplers and monitor at tt and three temperatures
  (build/clock/t), outside CI.
