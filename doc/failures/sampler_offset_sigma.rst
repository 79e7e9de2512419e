==========================================
Sampler offset sigma over the plan's 10 mV
==========================================

Symptom
  The sizing deck benches/sizing/sampler_offset.spice gave the sampler an
  offset sigma of 12.7 mV at tt over 30 mismatch samples, against the plan's
  10 mV. That deck ramps the input upward only, so half the latch's memory
  lies in its mean.

Bench
  The sampler offset bench (benches/sampler_offset.spice) drives D0, E0, D1
  and E1 behind the clock buffer, with the monitor as a load, from the
  summer's own common mode through its 600 ohm loads. The input ramps from
  -60 to +60 mV and back at 6 mV a clock cycle. Each decision is read as q
  against q_b late in its own cycle, and each sampler's rising and falling
  thresholds are the ramp at the first edge whose decision has turned over.
  The offset is their mean and the memory half their gap. The rows
  sampler_offset_sigma_d0, _e0, _d1 and _e1 hold the sigma of each
  sampler's offset over the 30 samples at tt against 10 mV.

Time step
  The samplers' offsets move with the simulator's largest step. Sample 1
  read as in the table below, so the deck steps at 10 ps, as the sizing deck
  does. At 10 ps the ramp's 4 and 6 mV a cycle agree within the 3 mV of
  their own resolution. A step finer than 10 ps has not been tried.

  ==========================  ======  ======  ======  ======
  Step and ramp               D0      E0      D1      E1
  ==========================  ======  ======  ======  ======
  10 ps, 4 mV a cycle         -10.0   0.0     -22.0   2.0
  10 ps, 6 mV a cycle         -12.0   0.0     -24.0   3.0
  20 ps, 6 mV a cycle         -15.0   3.0     -9.0    3.0
  ==========================  ======  ======  ======  ======

Cause
  The low-threshold input pair that mends the resolution at ss widens the
  spread (sampler resolution failure note). The same sampler with a
  standard-threshold pair gave 9.1 mV on the sizing deck.

Attempts
  Two earlier records tried a standard-threshold input pair, which is the
  only change on record that narrows the spread.

  ====  ===============================================  ==================
  No.   Change                                           Result
  ====  ===============================================  ==================
  1     NAND latch with a standard-threshold pair        9.1 mV sigma, but
        (commit a53554a)                                 271.5 ps at ss and
                                                         105 C against 200
  2     kept latch with a standard-threshold pair        9.1 mV sigma; the
        (sizing deck only, resolution not run)           low-threshold pair
                                                         with a 12 um tail
                                                         had gained 4.1 ps
                                                         on the NAND latch
                                                         at ss and 105 C
  ====  ===============================================  ==================

  No new design was tried. Each try needs the offset bench at tt (about
  1 CPU minute a sample on the loaded machine) and the sampler bench at tt,
  ss and ff at both temperature ends (5 to 10 CPU minutes a run), and the
  time left after the bench itself had run did not allow one. The sampler
  is unchanged and the rows stay listed as unmet.

Results
  The bench at commit 6c69ea9 (schematic samplers, extracted core) was first
  run by signoff sim at tt and stopped after 18 of its 30 samples. It was
  then run over all 30 samples at commit fd44184, with the same deck, in
  52 CPU minutes on two jobs. The table gives each sampler's figures over
  the 30 samples.

  =======  =========  ==============  ==============
  Sampler  Sigma      Offset range    Memory range
  =======  =========  ==============  ==============
  D0       9.92 mV    -27 to 12 mV    3.2 to 6.3 mV
  E0       14.10 mV   -39 to 33 mV    4.7 to 7.7 mV
  D1       15.65 mV   -30 to 51 mV    3.4 to 9.4 mV
  E1       14.04 mV   -30 to 30 mV    4.8 to 7.9 mV
  =======  =========  ==============  ==============

  D0 meets its row, so only E0, D1 and E1 stay listed. One sample of D1
  turned over on the rising ramp at +60.4 mV, at the ramp's end, so a
  sample with a larger offset would not turn over and its run would fail.
  The ramps' 6 mV a cycle give each threshold in steps of 6 mV and each
  offset in steps of 3 mV.
