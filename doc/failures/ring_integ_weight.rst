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

Analysis
  Integ has six bits and rests at mid-scale, so it reaches 31 steps up and
  32 down. A reach of 0.6% on each side needs a step of at least
  0.6% / 31 = 0.01935%, and the step may be at most 0.02%. Both bounds hold
  only while the step lies in a window 3.3% wide. The step at the lock codes
  of the CI run of commit c1a82ff (ring bench, schematic) was 0.01997% at tt,
  0.01935% at ss and 0.02087% at ff, a spread of 7.9% between corners with
  the diode already switched by band. The spread comes from the lock band
  moving from 2 at ff to 30 at ss and from the ring's gain at the corner, and
  no single count per band group puts every corner inside a 3.3% window.
  Meeting both bounds needs a seventh integ bit or a per-corner trim, which
  the specification's ports do not have.

Attempts
  Attempt 1
    A fixed diode of 143 units. The step was 0.0224% at tt (band 10, fine
    113) against 0.02%.

  Attempt 2
    A fixed diode of 163 units. The step was 0.0202% at tt (band 15, fine 127)
    and 0.0130% at ss (band 30, fine 110), where the reach fell to 0.41%.

  Attempt 3
    The diode switched by band3 and band4 like the fine diode: 199 units below
    band 8, 166 up to band 15, 141 up to band 23 and 108 above. Both bounds
    hold at tt and ss, with the reach at ss right on its bound. At ff the lock
    sits at band 2 and the step is 0.0209% (0.02087% in the CI run of commit
    c1a82ff).

Fix
  The switched diode of attempt 3 stands. The reach holds at every corner and
  the step holds at tt and ss. The step at ff stays unmet, and the row
  ring_integ_lsb carries out_of_reach with the three attempts above.

Source
  Schematic figures. The first three rows of the table come from ring bench
  runs at tt and ss (benches/ring.py under signoff sim). The next two come
  from ring_runs sessions at the same lock codes with the switched diode, and
  the ff row from the ring bench run at ff with that diode, outside CI. The
  analysis's figures come from the CI run of commit c1a82ff.
