=================================================
Proportional step stronger on pulses than held
=================================================

Symptom
  With dn asserted in every other ck0 cycle at the lock codes, the ring's
  mean frequency should move by half the held dn step, about -0.5%, and
  the row on it allows -0.4 to -0.6% (ring_dn_step's -0.8 to -1.2% at half
  the duty). The shortest pulse the detector makes is one ck0 cycle, so a
  path too slow for it, or one that loses charge at each pulse, reads
  less. At ff the ring bench read -0.6034% against a held step of
  -1.0441%, so the toggled step was 0.578 of the held one. The table gives
  the ring bench at each corner.

  ===============================  ==========  ==========  ==========
  Figure                           tt          ss          ff
  ===============================  ==========  ==========  ==========
  dn_step_pct, held                -1.0025     -0.9716     -1.0441
  dn_toggled_step_pct              -0.5570     -0.5092     -0.6034
  toggled over held                0.556       0.524       0.578
  ===============================  ==========  ==========  ==========

Cause
  Not isolated. The toggled point is a light ring run whose dn source
  toggles from 4 ns and is read over 16 ring periods from 80 ns. The fine
  and integ feedback follows the mean of dn with a time constant of about
  25 ns (ss, band 31, fine 118): in a 200 ns run at ss the mean step over
  16 periods went from -0.434% at 4.5 ns to -0.504% at 58 ns and -0.514%
  from 143 ns on, against -0.974% held (a toggled-over-held ratio of
  0.528). Read from 6 ns, as first built, the bench gave -0.444% at ss and
  -0.495% at tt. A start from an operating point with dn at half the
  supply read -0.450% against -0.451% in the same 32 ns run.

  At ff, -40 C, band 2 and fine 112 (held step -1.043%) the excess does
  not depend on where the pulses fall in the ring's cycle, and it shrinks
  as the pulses get longer, so it comes with each edge of dn. The table
  gives those runs, each read over 16 ring periods from 80 ns.

  ==================================  ============  ==================
  dn toggling                         Mean step     Toggled over held
  ==================================  ============  ==================
  every other cycle                   -0.6034%      0.578
  same, shifted by 1/4, 1/2, 3/4      -0.6047,      0.580, 0.578,
  of its period                       -0.6031,      0.577
                                      -0.6015%
  two cycles high, two low            -0.5729%      0.549
  four cycles high, four low          -0.5521%      0.529
  ==================================  ============  ==================

  Which part of the steered segment (the switches' transitions, the
  sink's drain node or the fb node that the sink mirrors) carries the
  charge of each edge has not been found.

Fix
  None yet. Two drives of the dn segment's switches were tried at the same
  point, outside CI, and neither was kept. The table gives them against the
  committed drive, in which the dump switch takes dn and the ctlp switch
  its inverse.

  ==================================================  ==========  =========
  Drive of the dn switches                            Mean step   Toggled
                                                                  over held
  ==================================================  ==========  =========
  committed, ctlp switch one inverter after dn        -0.6034%    0.578
  dump switch two inverters after dn, ctlp switch     -0.6632%    0.636
  one
  ctlp switch three inverters after dn, dump switch   -0.5920%    0.567
  on dn
  ==================================================  ==========  =========

  The order of the switches' transitions moves the excess but leaves most
  of it, so the row ring_dn_toggled_step stays on the pending list with
  its figure at ff.

Source
  Schematic figures from `signoff sim signoff/datcor.toml ring` at tt, ss
  and ff with commit 8f8b9aa (/work/runs/ring/b4_tt, b4_ss and b4_ff), and toggled ring_runs sessions at ss, 105 C,
  band 31 and fine 118 with the netlists and the header of
  benches/header.sh (/work/runs/ring/explore, tg_pulse_32, tg_mid_32 and
  tg_pulse_200), and at ff, -40 C, band 2 and fine 112 (tf_static,
  tf_shift_* and tf_period_*, and the trial drives in t5_* and t6_*),
  outside CI.
