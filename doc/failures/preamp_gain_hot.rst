======================================
Preamp gain short at ff, 1.71 V, 105 C
======================================

Symptom
  Once the frontend bench ran at -40 and 105 C and at 1.71 and 1.89 V at
  every corner, the preamp gave 9.46 dB at ff, 1.71 V and 105 C against
  10 dB, and 10.26 dB at ff, 1.89 V and 105 C (frontend bench at commit
  141e988, schematic preamp into the extracted core). Its bandwidth was
  lowest at ss, 1.71 V and 105 C, 2.14 GHz against 2 GHz.

Cause
  The pairs' gm/ID falls with temperature faster than the constant-gm
  bias raises their current, and at ff the loads are low. Stage 1's gm went
  from 6.1 mS at ff, 1.89 V, -40 C to 5.2 mS at ff, 1.71 V, 105 C while its
  tail current rose from 0.89 to 1.14 mA. The gain and the bandwidth are
  worst at opposite process corners, so a longer load or a wider pair that
  mends the gain at ff takes the bandwidth below 2 GHz at ss.

Fix
  Stage 1, which sets the bandwidth, gets more current (tail W 180 to 320)
  and shorter loads (460 to 333 ohm), which moves its pole out. The
  bandwidth won is spent on stage 2, whose loads go from 288 to 401 ohm.
  Stage 3 and the offset loop are unchanged.

  In an operating point at tt, stage 1 draws 1.50 mA where it drew
  0.85 mA, and the preamp's five tails 3.21 mA where they drew 2.57 mA,
  against the 2.4 mA of the plan. The 0.64 mA added costs about
  0.77 pJ/bit at 1.8 V. The larger swing of stage 2 switches stage 3
  harder, so the limiting level that the model bench reads at ss rose from
  248 to 266 mV (half the output's span over a +-0.4 V input sweep). The
  first figure comes from the model bench's preamp deck rerun with the
  earlier cell and without signoff's start-up file, which reads the cell
  of commit 964eaa8 0.9 mV lower than the bench.

  The table gives the trials. Each ran the deck that signoff had written
  for the frontend bench at four points, with the preamp cell replaced and
  ngspice called without signoff's start-up file, so its bandwidths sit
  about 0.05 GHz below signoff's own. The last two designs were then run
  through signoff: the first of them is commit 964eaa8 (stage 1 tail W 250,
  1.18 mA at tt, 373 ohm loads in both stages), and the second is the
  design now in place, chosen because it keeps the same bandwidth at ss and
  gains 0.45 dB at ff.

  .. list-table::
     :header-rows: 1
     :widths: 46 18 18 18

     * - Change from the design before
       - Gain at ff, 1.71 V, 105 C (dB)
       - Bandwidth at ss, 1.71 V, 105 C (GHz)
       - Gain at ss, 1.71 V, 105 C (dB)
     * - none
       - 9.44
       - 2.14
       - 11.76
     * - stage 3 pair W 30 to 45
       - 11.07
       - 1.85
       - 13.23
     * - stage 3 tail 0.7 to 0.85 mA, shared load shortened
       - 10.19
       - 2.08
       - 12.61
     * - stage 2 loads l 3.8 to 5.07
       - 11.10
       - 1.93
       - 13.58
     * - stage 2 loads l 3.8 to 4.44
       - 10.33
       - 2.01
       - 12.74
     * - stage 1 tail W 220, loads l 5.65
       - 8.92
       - 2.23
       - 11.34
     * - stage 1 tail W 220, loads l 5.65, stage 2 loads l 4.6
       - 10.02
       - 2.17
       - 12.51
     * - stage 1 tail W 220, loads l 5.65, stage 2 loads l 5.1
       - 10.62
       - 2.05
       - 13.18
     * - stage 1 tail W 250, loads l 5.0, stage 2 loads l 5.1
       - 10.27
       - 2.12
       - 12.88
     * - stage 1 tail W 250, loads l 5.3, stage 2 loads l 5.3 (commit 964eaa8)
       - 10.90
       - 2.06
       - 13.51
     * - stage 1 tail W 280, loads l 4.8, stage 2 loads l 5.6
       - 10.96
       - 2.07
       - 13.65
     * - stage 1 tail W 280, loads l 5.0, stage 2 loads l 5.5
       - 11.13
       - 2.06
       - 13.80
     * - stage 1 tail W 320, loads l 4.6, stage 2 loads l 5.8 (chosen)
       - 11.35
       - 2.06
       - 14.08

Result
  The frontend bench at commit ea1299d (schematic preamp, extracted
  core, nominal devices, each corner's own point and the four ends) gives
  the figures below. The settling and the loop corner stay within their
  rows (at most 2.35 us and 0.63 MHz).

  .. list-table::
     :header-rows: 1
     :widths: 20 40 40

     * - Corner
       - Gain, own point and ends (dB)
       - Bandwidth, own point and ends (GHz)
     * - tt
       - 12.76 to 14.75
       - 2.46 to 2.58
     * - ss
       - 14.12 to 15.45
       - 2.11 to 2.25
     * - ff
       - 11.37 to 14.57
       - 2.89 to 3.04

  Two 30-sample mismatch runs of the frontend bench were made. At tt the
  gain spans 11.80 to 15.00 dB (mean 13.31, sigma 0.78 dB), where it
  spanned 9.3 to 12.8 dB before, the window 70.7 to 91.0 mV and the centre
  referred to the hysteresis input -7.3 to 11.1 mV. At ff, 1.71 V and
  105 C the gain spans 10.30 to 12.45 dB (mean 11.30, sigma 0.55 dB), and
  the centre -7.7 to 11.9 mV. With the design of commit 964eaa8 the same
  point had spanned 9.80 to 12.04 dB, 3 samples under 10 dB.

  The hysteresis bench, which takes only the preamp's output common mode,
  was run once with 30 mismatch samples at ss, 1.71 V and -40 C. The
  window spans 55.4 to 76.7 mV (mean 65.9 mV, sigma 4.6 mV, so the mean
  lies 3.4 sigma above 50 mV), and the centre -8.0 to 9.6 mV.

  The model bench, which measures the preamp, was run once at ss on the
  chosen design. It reads the preamp's gain as 14.1 dB and its limit as
  266 mV, and the model locks in 55.9 us and tracks +-300 ppm with no
  error in 10^7 bits each way (estimate, 0.3 UIpp of sinusoidal jitter at
  1 MHz and 0.02 UI rms of random jitter), as before the change. The lane
  was not rerun.
