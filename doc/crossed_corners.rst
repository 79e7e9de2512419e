===============
Crossed corners
===============

The locked corners pair slow transistors with the low supply, the hot die
and high-value passives (ss), and fast transistors with the high supply, the
cold die and low-value passives (ff). The specification's ranges allow other
pairings too. Each block's shortest bench was therefore run once, outside CI,
at four crossings that the configuration benches/crossed/crossed.toml adds to
the locked corners:

============================ ========== ======== ======== ===================
Crossing                     Process    Supply   Die      Resistors, caps
============================ ========== ======== ======== ===================
ss_cold                      ss         1.71 V   -40 C    high
ff_hot_low                   ff         1.71 V   105 C    low
ss_passives_low              ss         1.71 V   105 C    low
ff_passives_high             ff         1.89 V   -40 C    high
============================ ========== ======== ======== ===================

Each run is ``signoff sim benches/crossed/crossed.toml BENCH --corner NAME``
on the schematic. The bbpd bench sweeps the die to -40 and 105 C itself, and
the ring bench to -40, 27 and 105 C, so their slow and cold case is the ss
corner of the CI run. The front-end blocks (plate bias, preamp, hysteresis,
linear and summer) have no bench of their own yet, so the model bench's block
runs stand for them.

1. Results
==========

The table gives every figure that a row of signoff/datcor.toml holds at the
locked corners, with its limit. A dash marks a run that was not made.

=============================== ========== ========== ================ ================ ================
Figure                          ss_cold    ff_hot_low ss_passives_low  ff_passives_high Limit
=============================== ========== ========== ================ ================ ================
bbpd wrong, lost of 18 votes    (ss, CI)   0, 0       0, 0             0, 0             0
bbpd late margin                (ss, CI)   86.9 ps    88.0 ps          89.7 ps          at least 80 ps
demux setup, hold margin        46.9,      156.7,     75.2,            180.7,           at least 40 ps
                                149.7 ps   77.3 ps    108.3 ps         74.1 ps
demux errors of 60 bits         0          0          0                0                0
monitor span below, above zero  191.0,     240.0,     235.5,           213.7,           at least 180 mV
                                193.3 mV   256.7 mV   251.1 mV         243.0 mV
ring span, worst temperature    (ss, CI)   630 to     426 to           626 to           698 to 804 MHz
                                           1189 MHz   882 MHz          1299 MHz
ring largest band step          (ss, CI)   2.98%      3.30%            2.93%            at most 3.5%
ring fine step                  (ss, CI)   0.0497 to  0.0559 to        0.0680 to        0.05 to 0.1%
                                           0.0780%    0.0719%          0.0905%
ring integ step                 (ss, CI)   0.0177%    0.0191%          0.0210%          at most 0.02%
ring integ reach down, up       (ss, CI)   0.561,     0.606,           0.667,           at least 0.6%
                                           0.552%     0.598%           0.658%
ring drift headroom             (ss, CI)   1.66%      5.73%            3.43%            at least 0
ring quadrature, duty           (ss, CI)   0.013 UI,  0.016 UI,        0.011 UI,        0.02 UI, 48-52%
                                           50.6%      50.8%            50.4%
model lock, errors at +-300 ppm 67.0 us,   56.6 us,   55.9 us,         stopped          100 us, 0
                                0, 0       0, 0       0, 0             (samplers)
=============================== ========== ========== ================ ================ ================

The ring bench was run again at the four crossings at commit 33b86eb, after
the band DAC's boundary compensation, the fine diode's new counts and the
dump diode of the proportional segments. It reads the band step from bands
0, 7, 8, 15, 16, 23, 24 and 30 and the fine step at bands 0, 7, 8, 15, 16,
23, 24 and 31, at -40, 27 and 105 C. The table gives its figures, the worst
over those temperatures except the integ figures, which are read at the lock
codes at the crossing's own temperature. ss_cold differs from the locked ss
corner only in its temperature, which the bench sweeps, so its worst figures
equal those of ss.

=============================== ========== ========== ================ ================ ================
Figure                          ss_cold    ff_hot_low ss_passives_low  ff_passives_high Limit
=============================== ========== ========== ================ ================ ================
ring span, worst temperature    378 to     630 to     426 to           626 to           698 to 804 MHz
                                823 MHz    1168 MHz   863 MHz          1271 MHz
ring largest band step          3.39%      2.97%      3.29%            3.09%            at most 3.5%
ring fine step                  0.0675 to  0.0482 to  0.0537 to        0.0662 to        0.05 to 0.1%
                                0.0955%    0.0873%    0.0841%          0.1066%
ring integ step                 0.0213%    0.0182%    0.0193%          0.0210%          at most 0.02%
ring integ reach down, up       0.674,     0.576,     0.613,           0.667,           at least 0.6%
                                0.668%     0.567%     0.602%           0.658%
ring up, dn step                +1.08,     +0.92,     +0.97,           +1.07,           0.8 to 1.2%
                                -1.07%     -0.91%     -0.97%           -1.05%
ring dn in every other cycle    -0.493%    -0.458%    -0.460%          -0.518%          -0.4 to -0.6%
ring drift headroom             6.87%      1.49%      5.52%            3.43%            at least 0
ring quadrature, duty           0.016 UI,  0.013 UI,  0.015 UI,        0.011 UI,        0.02 UI, 48-52%
                                50.4%      50.6%      50.8%            50.4%
CPU time of the bench           19.8 min   18.9 min   18.8 min         20.8 min
=============================== ========== ========== ================ ================ ================

2. What failed
==============

Ring integ and fine steps
  The integ step and its reach pull against each other: six bits with an
  LSB of at most 0.02% reach at most 0.63% from mid-scale, against the 0.6%
  asked for, so the integ weight must hold within about 3%. It moves by
  about 8% between the crossings. At ff_hot_low the step is 0.0177% and the
  reach 0.55 to 0.56%; at ss_passives_low the reach up is 0.598%; at
  ff_passives_high the step is 0.0210%, as at the locked ff corner. The
  fine step at ff_hot_low is 0.0497% against 0.05%. In the rerun at commit
  33b86eb the integ step is 0.0213% at ss_cold (the lock codes at -40 C)
  and 0.0210% at ff_passives_high, the reach at ff_hot_low 0.567 to 0.576%,
  and the fine step 0.0482% at ff_hot_low and 0.1066% at ff_passives_high.
  Not mended: the integ and fine currents need a reference that tracks the
  ring's own current over the passives' corner. Listed in signoff/pending
  as crossed_ring_steps.

Model bench's detector run at ss_cold
  The first model bench at ss_cold stopped in its detector latency run,
  which lost the last of its four votes. Its samples changed 200 ps after
  the clock source, but the detector's clock came through an inverter pair
  of its own that lagged more than the samples' pairs, so a sample changed
  only 114 ps after the detector's clock edge (a real sampler takes 185 ps
  or more). The bbpd bench, whose samples come from real samplers on the
  buffered clocks, met every row at ss and -40 C. Mended: the run now clocks
  the detector straight from its source, and gave a latency of 1641 ps at
  ss_cold.

Frequency state's limit cycle at ss_cold
  With the detector run mended, one of the model's 34 lock runs at ss_cold
  failed: for a target midway between bands 21 and 22 at the hold code, the
  frequency state's 1024-cycle windows moved fine between 113 and 116 until
  the 70 us time-out, so the worst lock time read 121 us. Each window moved
  fine by the count error times FINE_STEP (1.30 codes a count), rounded, and
  where a count error of two lay under three fine steps from the answer the
  correction only swapped the error's sign. The same cycle (fine 112 and
  115, gap 17) then failed one lock run at the locked ff corner, once the
  ring tables were read from settled runs. Mended in the sequencer: each
  reversal of the error's sign halves the step, down to an eighth. On the
  same parameter files every lock run then locked, with worst lock times of
  55.9, 55.9, 67.0 and 67.0 us at tt, ss, ff and ss_cold. The model bench's
  lock runs at every corner keep the case as a row (model_lock).

Sampler decisions at ff_passives_high
  The model bench stopped in its sampler run, whose offset ramps go from
  -10 to +10 mV and back over 20 clocks. The E0, D1 and E1 samplers turned
  over at about +6 mV on the rising ramp and -6 mV on the falling one, a
  decision memory of about 12 mV, and the D0 sampler, which shares ck0 with
  the monitor, did not turn over on the rising ramp at all and turned only
  at -9 mV on the falling one. At the locked ff corner, with low-value
  passives, the same run found offsets under 1 uV. The summer's load
  resistors set the samplers' input common mode, which is the likely
  difference, but the cause was not isolated. Mended by the sampler's new
  latch (sampler clock load failure note). The model bench at
  ff_passives_high, run again outside CI at commit 095db05 with ramps of
  20 mV each way, found every sampler turning over on both ramps: D0 at
  +5.5 and -5.5 mV, E0 at +6.8 and -5.8 mV, D1 at +3.0 and -3.0 mV and E1
  at +6.3 and -6.3 mV, so the largest memory is 12.6 mV, as at the locked
  ff corner. Its lock took at most 67.1 us (band 7, fine 120, integ 31),
  with no error in 10^7 bits at +300 and -300 ppm (estimate, 0.3 UIpp of
  sinusoidal jitter at 1 MHz and 0.02 UI rms of random jitter), and the
  model's summer eye was 0.844 UI by 392 mV. The bench cost 14.3 CPU
  minutes.

3. Source
=========

Runs of the schematic through signoff sim at the crossings, one bench at a
time, outside CI, with their run folders outside the repository. The model
figures at ff_hot_low come from the model bench as it stood before its ring
table moved to light ring runs. Those at ss_cold come from the bench after
that change and after the detector run was mended, and its lock time from
the model tool rerun on that bench's parameter file with the mended
sequencer. The model figures at the two passives crossings come from the
bench as committed with the mended detector run and sequencer.
