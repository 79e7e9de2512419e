=================================================
Ring frequency follows temperature at fixed codes
=================================================

Symptom
  With the bias block and the ring at tt, band 16, fine 36 and integ 32, the
  ring ran at 637 MHz at -40 C, 750 MHz at 27 C and 844 MHz at 105 C, about
  +0.19% per kelvin. Once locked, fine and integ can follow only a few kelvin
  of that before the lock is lost. With every code at its top the ring
  reached only 646 MHz at ss, 1.71 V and -40 C, and with every code at its
  bottom it stayed at 817 MHz at ff, 1.89 V and 105 C.

Cause
  The starving current is a copy of the bias block's output, whose current
  rises with temperature (a 10 um mirror carried 48.4, 55.3 and 62.9 uA at
  the same three temperatures), and the current-starved ring's frequency
  follows its current.

Fix
  nbias_ring now comes from a Vbe/R reference (pnp_05v5 and 100 kohm of
  res_high_po in an amplifier loop) less a share of the constant-gm current,
  112% and -12% of the output at tt and 27 C. The Vbe/R current falls by 1.33
  from -40 to 105 C, which alone left the ring a few percent fast when hot,
  so the constant-gm share is subtracted (see the note on the flat Vbe/R
  current). nbias_cml and nbias_hys are unchanged at every corner. At band
  16, fine 100 and integ 32 the ring now runs at 742.9, 757.9 and 752.6 MHz
  at -40, 27 and 105 C at tt (2.0%), and at 533.7, 566.9 and 571.3 MHz at ss
  (7%), where fine takes up the drift.

  Fine is 8 bits with its own switched diode, so its step stays between
  0.054% and 0.083% at every corner and temperature. Fine is held at code 100
  during the band search, and after a lock at any of the three temperatures
  fine and integ keep 4.1% (ff) to 7.8% (tt) of reach at the others. The band base is 19 units, which keeps the step from band 0 to 1 at
  3.4% at ss and -40 C and still reaches below 698 MHz at ff and 105 C.

  The table gives the ring bench figures at each corner (schematic, three
  die temperatures each).

  ============================  ========  ========  ========  ==========
  Figure                        tt        ss        ff        Limit
  ============================  ========  ========  ========  ==========
  cover_low_worst_mhz           510.9     379.8     690.1     698 max
  cover_high_worst_mhz          1073.8    840.7     1335.7    804 min
  band_step_max_pct             3.09      3.39      2.86      3.5 max
  fine_lsb_min_pct              0.0667    0.0710    0.0540    0.05 min
  fine_lsb_max_pct              0.0812    0.0824    0.0827    0.1 max
  drift_headroom_pct            7.84      6.80      4.12      0 min
  max_freq_mhz                  1154.2    863.2     1465.2    1600 max
  quadrature_error_ui           0.0130    0.0156    0.0106    0.02 max
  duty_pct                      50.08     50.76     50.37     48 to 52
  lock band, fine               15, 127   30, 110   2, 118 
  ============================  ========  ========  ========  ==========

  Integ and the proportional step are covered by the note on the integ
  weight.

Source
  Schematic figures from the ring bench (benches/ring.py) run by signoff sim
  at tt, ss and ff, each sweeping -40, 27 and 105 C. The tt and ss runs came
  before the last change to the integ diode, which does not touch coverage,
  band or fine, and the ff run came after it. Operating points of the bias block alone at the three corners and
  temperatures, outside CI.
