=====================================
Preamp gain short at ff, 1.71 V, 105 C
=====================================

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
  Stage 1, which sets the bandwidth, gets more current (tail W 180 to 250,
  0.85 to 1.18 mA at tt) and shorter loads (460 to 373 ohm), which moves
  its pole out without changing its gain. The bandwidth won is spent on
  stage 2, whose loads go from 288 to 373 ohm. Stage 3 and the offset loop
  are unchanged. The preamp draws 2.89 mA at tt, where it drew 2.57 mA
  against the 2.4 mA of the plan (sum of its five tail currents in an
  operating point at tt). The larger swing of stage 2 switches stage 3
  harder, so the limiting level that the model bench reads at ss rose from
  248 to 264 mV (half the output's span over a +-0.4 V input sweep). The
  first figure comes from the model bench's preamp deck rerun with the
  earlier cell and without signoff's start-up file, which reads the new
  cell 0.9 mV lower than the bench.

  The table gives the trials. Each ran the deck that signoff had written
  for the frontend bench at four points, with the preamp cell replaced and
  ngspice called without signoff's start-up file, so its figures sit up to
  0.05 GHz below signoff's own. The chosen design was then run through
  signoff.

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
     * - stage 1 tail 1.1 mA, loads l 5.65
       - 8.92
       - 2.23
       - 11.34
     * - stage 1 tail 1.1 mA, loads l 5.65, stage 2 loads l 4.6
       - 10.02
       - 2.17
       - 12.51
     * - stage 1 tail 1.1 mA, loads l 5.65, stage 2 loads l 5.1
       - 10.62
       - 2.05
       - 13.18
     * - stage 1 tail 1.25 mA, loads l 5.0, stage 2 loads l 5.1
       - 10.27
       - 2.12
       - 12.88
     * - stage 1 tail 1.25 mA, loads l 5.3, stage 2 loads l 5.3 (chosen)
       - 10.90
       - 2.06
       - 13.51

Result
  The frontend bench at commit 964eaa8 (schematic preamp, extracted core,
  nominal devices, each corner's own point and the four ends) gives the
  figures below. The settling and the loop corner stay within their rows
  (at most 2.28 us and 0.66 MHz).

  .. list-table::
     :header-rows: 1
     :widths: 20 40 40

     * - Corner
       - Gain over the ends (dB)
       - Bandwidth over the ends (GHz)
     * - tt
       - 12.25 to 14.03
       - 2.45 to 2.58
     * - ss
       - 13.56 to 14.70
       - 2.11 to 2.24
     * - ff
       - 10.92 to 13.91
       - 2.88 to 3.04

  Over the 30-sample mismatch run at tt the gain spans 11.13 to 14.44 dB
  (mean 12.70 dB, sigma 0.80 dB), where it spanned 9.3 to 12.8 dB before.
  The same run gives a window of 72.8 to 91.3 mV and a centre of -7.6 to
  11.3 mV referred to the hysteresis input. No mismatch run was made at
  ff, 1.71 V, 105 C.

  The hysteresis bench, which takes only the preamp's output common mode,
  was run once with 30 mismatch samples at ss, 1.71 V and -40 C at the
  same commit. The window spans 55.9 to 77.0 mV (mean 65.9 mV, sigma
  4.6 mV, so the mean lies 3.4 sigma above 50 mV), and the
  centre -7.6 to 9.6 mV.
