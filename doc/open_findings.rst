====================
DATCOR open findings
====================

1. Block findings outside the rows
==================================

The blocks were sized with the decks in benches/sizing, which
`make sizing CORNER=...` runs one folder a deck at the corner's header. Those
runs are not part of CI,
and their figures come from the schematic. The first lane, with its own ring
codes, compared 127 bits without error at tt, ss and ff in spite of the points
below, which the block benches and the corner work must still settle. The
table lists each point with the deck that showed it.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Block
     - Finding
     - Deck and corner
   * - sampler
     - With the NAND latch, clock to q falling was 214 ps at tt and 280 ps
       at ss, and the offset sigma 9.1 mV over 30 samples. With the present
       latch and its low-threshold pair, sampler_delay gives 141 ps falling
       and 186 ps rising at 10 mV at tt, and sampler_offset a sigma of
       12.9 mV over 30 samples at tt (make sizing at commit 7372a24).
       Behind clock_buffer at ff and -40 C, a lone sampler on a 600 ohm
       source did not resolve +10 mV after a zero, so the bbpd bench drives
       25 mV.
     - sampler_delay, sampler_offset; tt and ss. The ff case ran in a
       scratch deck of the bbpd bench's, not committed.
   * - monitor
     - The threshold moves 18 to 21 mV with the previous decision at tt and
       ss and 28 to 34 mV at ff. The monitor bench measures the rising
       threshold. Its reference taps' common level settles with a time
       constant of 100 to 150 ns, so the bench's 40 clocks leave the spans
       1 to 5 mV short of steady clocking at ss.
     - monitor bench, tt, ss and ff (runs outside CI), and a 150-clock run
       at ss
   * - preamp
     - The offset loop brings the output offset to 1.8 mV rms over 30
       samples at tt (1.9 at ss, 1.8 at ff, make sizing at commit 7372a24;
       1.4 mV before the first stage's current was raised). Before the first stage's current was raised, the
       gain over those samples spanned 9.3 to 12.8 dB against the 10 dB of
       the plan, because nbias_cml moves with the bias block's own mismatch
       (0.734 to 0.753 V). It now spans 11.8 to 15.0 dB (sigma 0.8 dB) at
       tt, and 10.3 to 12.4 dB at ff, 1.71 V and 105 C, where the nominal
       gain is lowest (11.4 dB). The gain rows hold nominal devices at each
       corner and at its ends, so the spread is listed in signoff/pending.
     - frontend bench, 30 samples at tt (schematic core before, extracted
       core at commit ea1299d) and at ff, 1.71 V and 105 C, and the ends
       of every corner
   * - hysteresis
     - With the feedback tail at 107 uA the window is 77 to 79 mV at tt, ss
       and ff on the extracted core, near the 80 mV aimed for. It rises
       steeply with that current (59 mV at 92 uA). The hysteresis and
       frontend benches step at most 1 ns on their 1 mV/ns ramps, so on the
       stand-in stages of tests/test_front_decks.py a sharp flip reads up to
       1 mV late and the frontend centre moves about 0.4 mV.
     - hysteresis bench; tt, ss, ff
   * - ring
     - The integ step is 0.0209% at ff against 0.02%, and the ss band step
       is 3.39% against 3.5%. The ring bench loads ck0 to ck270 with
       capacitors for the detector, divider and demux clock gates (55, 23,
       69 and 23 fF) because the real blocks made each point about four
       times slower.
     - ring bench, tt, ss and ff

2. Seeds in sizing decks
========================

hysteresis_mismatch.spice and sampler_offset.spice set their own fixed seeds
for their 30-sample mismatch runs. They are sizing decks run outside signoff.
The hysteresis and frontend benches that hold the mismatch rows will take
their samples from signoff, with no seed in the deck.

3. Simulator traps not yet in the kit notes
===========================================

Three ngspice traps were met while the clock path and the front end were
measured. The kit notes
are shared with other projects and are not edited here, so they are kept
below until they are carried over.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Trap
     - What was seen
   * - dc sweep after a transient with uic
     - In one ngspice session, a dc sweep of the bias block run after a
       ``tran ... uic`` ended at a false operating point (pnp Vbe 0.72 or
       0.39 V against 0.78 V at tt, ring current 31.3 or 16.5 uA against
       33.8 uA). A ``reset`` before the sweep removes it, and the bias
       start-up deck sweeps before its transient.
   * - operating point without the init file
     - Ring runs made without signoff's SPICE_USERINIT_DIR put the bias in
       another operating point (0.0733 against 0.0715 V on xbias.src) and
       moved the ring frequency by 0.036%. Every ring run of a bench takes
       signoff's environment.
   * - compatibility mode and fingers
     - signoff's start-up file sets ``ngbehavior=hsa``, and under it a
       multi-finger kit device draws a different current (an nfet_01v8 of
       W 10, L 0.25 in two fingers gave 114.8 uA without the mode and
       109.3 uA with it, one finger the same in both). The hysteresis
       window read 66.9 mV without the mode and 59.0 mV with it, so sizing
       decks run by hand without the start-up file read optimistic windows.
