=========================================
Integ step and reach moved with lock band
=========================================

Symptom
  Integ must reach at least 0.6% on each side of mid-scale with a step of at
  most 0.02%, which leaves the step between 0.0194% and 0.02%. The first two
  sizings missed one bound or the other at the lock codes.

  The table lists the attempts, each at the lock codes that the ring bench
  found at the corner's own temperature.

  =====================================  ===========  ========  =========  ==========
  Integ diode                            Corner       Step      Reach      up, dn
  =====================================  ===========  ========  =========  ==========
  143 units, fixed (band 10, fine 113)   tt           0.0224%   -0.71,     +1.14,
                                                                +0.70%     -1.12%
  163 units, fixed (band 15, fine 127)   tt           0.0202%   -0.64,     +1.03,
                                                                +0.63%     -1.01%
  163 units, fixed (band 30, fine 110)   ss           0.0130%   -0.41,     +0.66,
                                                                +0.41%     -0.66%
  108 units, 33 and 58 more below band   tt           0.0199%   -0.63,     +1.01,
  24 and 16 (band 15, fine 127)                                 +0.62%     -0.99%
  same (band 30, fine 110)               ss           0.0192%   -0.61,     +0.97,
                                                                +0.60%     -0.97%
  same (band 2, fine 118)                ff           0.0209%   -0.66,     +1.06,
                                                                +0.65%     -1.05%
  =====================================  ===========  ========  =========  ==========

Cause
  A fixed fraction of the ring's current moves the frequency less at high
  current. The lock sits near band 15 at tt and band 30 at ss, where a unit of
  the fixed diode moved the frequency 1.5 times less, and the window between
  the two bounds is only 3% wide.

Fix
  The integ and proportional diode is switched by band3 and band4 like the
  fine diode, with its own counts: 199 units below band 8, 166 up to band 15,
  141 up to band 23 and 108 above. Both bounds then hold at tt and ss, with
  the reach at ss right on its bound. At ff the lock sits at band 2 and the
  step is 0.0209%, so the step bound stays unmet at ff after three attempts.
  The reach holds at every corner.

Source
  Schematic figures. The first three rows come from ring bench runs at tt and
  ss (benches/ring.py under signoff sim). The last two come from ring_runs
  sessions at the same lock codes with the switched diode (build/clock/t),
  and the ff row from the ring bench run at ff with that diode, outside CI.
