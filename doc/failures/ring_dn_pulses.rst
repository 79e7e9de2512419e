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
  The toggled point is a light ring run whose dn source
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

  Each segment's sink (Xdn) draws through one of two switches, both nfets
  whose gate is at vdd while on. With ctlp at 1.405 V and the dump drain at
  vdd, both switches work as followers, so the sink's drain node dsw sits at
  the gate voltage less a threshold. The threshold falls with the drain
  voltage (DIBL), and at ff, -40 C, band 2 and fine 112 dsw settled at
  1.022 V through the ctlp switch (drain at 1.405 V) and at 1.055 V through
  the dump switch (drain at 1.89 V). After each dn pulse the ctlp switch is
  cut off until the sink has pulled dsw down by those 33 mV, which takes
  most of the following ck0 cycle at the sink's 1% of the ring current.
  The sink therefore takes less from ctlp after every pulse than while dn is
  held low, and the lost charge adds to the dn step. At the next rising edge
  the dump switch charges dsw back up from vdd, so no charge is returned to
  ctlp.

Fix
  The dump switch of each segment now drains into its own diode, one ctlp
  diode unit (pfet_01v8_lvt, W 1 um, L 0.35 um), in place of vdd. The two
  switches then see drains within 0.07 to 0.25 V of each other, and dsw
  settles 6 mV higher on the dump than on ctlp instead of 33 mV. The up
  segment has the same diode, so the two segments stay matched, and the
  held steps are unchanged because the dump current never reaches ctlp.

  The first two attempts changed the drive of the dn switches. The table
  gives every attempt at the same point against the drive and dump committed
  before, each a light ring_runs session with dn toggled from 4 ns and read
  over 16 ring periods from 80 ns.

  ==================================================  ==========  =========
  Change                                              Mean step   Toggled
                                                                  over held
  ==================================================  ==========  =========
  none, dump drain at vdd                             -0.6034%    0.578
  1. dump switch two inverters after dn, ctlp         -0.6632%    0.636
  switch one
  2. ctlp switch three inverters after dn, dump       -0.5920%    0.567
  switch on dn
  3. dump diode of one unit with a one-unit sink      -0.4583%    0.439
  from ctln beside it
  4. dump diode of one unit                           -0.5130%    0.492
  5. dump diode of two units                          -0.5263%    0.505
  ==================================================  ==========  =========

  In attempt 3 the standing sink held the dump drain 60 to 90 mV below ctlp,
  so dsw sat 8 mV lower on the dump than on ctlp and the sink took extra
  charge from ctlp after each pulse. Attempts 4 and 5 both hold at ff.
  Attempt 4 is kept and was also run at the tt and ss lock codes, and
  attempt 5 was run at ff only. The table gives the light sessions of
  attempt 4 at each corner's lock codes.

  ==========================  ==========  ==========  ==========
  Attempt 4                   tt          ss          ff
  ==========================  ==========  ==========  ==========
  lock codes (band, fine)     15, 139     31, 118     2, 112
  temperature                 27 C        105 C       -40 C
  up_step_pct, held           1.0172      0.9799      1.0591
  dn_step_pct, held           -1.0017     -0.9738     -1.0433
  dn_toggled_step_pct         -0.4865     -0.4622     -0.5130
  toggled over held           0.486       0.475       0.492
  ==========================  ==========  ==========  ==========

  The ring bench with attempt 4 meets ring_dn_toggled_step at every corner,
  as the table gives. Every other ring row read the same figure as before
  the change at each corner.

  ===============================  ==========  ==========  ==========
  Figure                           tt          ss          ff
  ===============================  ==========  ==========  ==========
  up_step_pct, held                1.0154      0.9776      1.0625
  dn_step_pct, held                -1.0025     -0.9716     -1.0441
  dn_toggled_step_pct              -0.4875     -0.4612     -0.5130
  toggled over held                0.486       0.475       0.491
  ===============================  ==========  ==========  ==========

Source
  Schematic figures from `signoff sim signoff/datcor.toml ring` at tt, ss
  and ff with commit 8f8b9aa (/work/runs/ring/b4_tt, b4_ss and b4_ff), and
  toggled ring_runs sessions at ss, 105 C, band 31 and fine 118 with the
  netlists and the header of benches/header.sh (/work/runs/ring/explore,
  tg_pulse_32, tg_mid_32 and tg_pulse_200), and at ff, -40 C, band 2 and
  fine 112 (tf_static, tf_shift_* and tf_period_*, and attempts 1 and 2 in
  t5_* and t6_*), outside CI. Attempts 3 to 5 are ring_runs sessions with
  the same header and point, at commit 483316e with the changed ring
  netlist (/work/runs/dn, v1_*, v3_* and v4_*, with v3_tt_* and v3_ss_* at
  the tt and ss lock codes), outside CI. The last table comes from
  `signoff sim signoff/datcor.toml ring` at tt, ss and ff with commit
  1411e57 (/work/runs/dn/bench_tt, bench_ss and bench_ff).
