====================
DATCOR open findings
====================

1. Block findings outside the rows
==================================

The blocks were sized with the decks in benches/sizing, run by hand in
separate folders at the corners named below. Those runs are not part of CI,
and their figures come from the schematic. The lane at tt, ss and ff compares
127 bits without error in spite of the points below, which the block benches
and the corner work must still settle. The table lists each point with the
deck that showed it.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Block
     - Finding
     - Deck and corner
   * - bbpd
     - With d1 changing 200 ps after ck180, the truth table gives 2 to 3
       wrong outputs at ss (5 at 250 ps). The sampler's slower output edge
       reaches 280 ps at ss, so the lane can meet this case.
     - bbpd_truth with a late d1, ss (the late-d1 variant was run outside
       the project and is not committed)
   * - sampler
     - Clock to q falling is 214 ps at tt and 280 ps at ss, against the
       200 ps at which the StrongARM itself resolves 10 mV (143 ps at ss).
       Offset sigma is 9.1 mV over 30 samples, close to the 10 mV budget.
     - sampler_delay, sampler_offset; tt and ss
   * - monitor
     - The 64-code threshold sweep ran at ss only (-211 to +219 mV,
       monotonic). It was not run at tt or ff on the final design, nor
       after the ladder's unit resistors were merged into segments (the tap
       voltages were compared by an operating point instead).
     - monitor_threshold, ss
   * - preamp
     - Offset sigma at the output is 6.3 mV from sizing alone, which leaves
       the frontend_centre row at risk. Input capacitance is 124 fF per side.
       Bandwidth at ss is 2.21 GHz against the 2 GHz needed.
     - preamp_offset, preamp_ac; tt, ss, ff
   * - hysteresis
     - The window is 74 mV at tt and 70.5 mV at ss, below the 80 mV aimed
       for, so that pulses of 60 mV still flip the latch at ss.
     - hysteresis_window; tt, ss, ff
   * - ring
     - The integ step reaches 0.0200% at its top codes against a limit of
       0.02%, and the fine step at band 16 reaches 0.097% against 0.1%.
       Both were measured at tt only.
     - ring_integ, ring fine run; tt
   * - demux
     - Outputs are dynamic and float while div4 is low. The ck90 stream's
       shift tap changes 131 ps after the div4 edge at ss, the smallest
       margin of the five streams.
     - demux_function, demux_tspc_hold; tt, ss, ff
   * - lane bench
     - The ring tables load the four clocks with 60, 45, 60 and 45 fF, not
       the lane's own loads, which skews the table's quadrature by about
       2 ps. The table's frequency is what the lane uses, and it agrees
       with the lane's ring within 0.005% at every corner.
     - lane bench, tt, ss, ff

2. Seeds in sizing decks
========================

hysteresis_mismatch.spice and sampler_offset.spice set their own fixed seeds
for their 30-sample mismatch runs. They are sizing decks run outside signoff.
The hysteresis and frontend benches that hold the mismatch rows will take
their samples from signoff, with no seed in the deck.
