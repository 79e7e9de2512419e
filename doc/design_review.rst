==========================
DATCOR design review table
==========================

1. Findings on the plan
=======================

The plan was read for faults before design work, by readings that took no
part in writing it. Each finding below is a case that breaks the plan as first
written, with the fix now in the design and the test or run that covers it.
A test marked *present* runs in CI today. A test marked *later* comes with the
named part, which is listed in signoff/pending until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A binary band search stops on the highest band below the target. With
       bands 4% apart and fine centred over 1.5 steps, a target 3.8% above that
       band stays 0.7% short at the top fine code, and the frequency state
       times out although the reference is valid.
     - high
     - Bands at most 3.5% apart. Fine spans at least 1.75 band steps and is
       held at code 10 during the search, reaching 0.27 step below and 1.48
       steps above the band found.
     - Logic bench cases with the target in several bands and in the top
       quarter of a band gap, and the model bench's lock from every band at
       each corner, row model_lock (*present*). Fine is now 8 bits (C2).
   * - R2
     - With the phase detector active during the frequency search, the
       bang-bang loop pulls the ring within about 0.75% of the data rate, the
       reference count reads on target for any fine code, and integ rails.
     - high
     - The detector has an enable (pd_en), held low in start, band and
       frequency.
     - bbpd has pd_en, the lane bench runs its check run with pd_en low, and
       the logic bench checks pd_en in start, band and frequency
       (*present*).
   * - R3
     - Accepting the frequency within 2 counts of 512 plus one count of gating
       passes 0.59% of error, more than integ's reach of 0.5%, so phase lock
       times out.
     - high
     - The frequency state ends on a 1024-cycle window within 1 count (0.2%),
       and integ spans at least +-0.6%.
     - Logic bench case with the residual at the acceptance edge, and row
       model_lock (*present*).
   * - R4
     - Once locked, payload data makes the self-synchronising checker flag
       nearly every word, lock is dropped and the check state times out with
       the flag set. One bit error discards a good lock.
     - high
     - The checker gates only the entry to locked. Lock is left only on a
       frequency error beyond 4 counts of 1024 or a railed integ. Checker
       errors only count in a register.
     - Logic bench cases from PRBS to payload after lock and with one
       injected error (*present*).
   * - R5
     - A few kelvin of drift after lock rails integ. Relock then calibrates
       against the railed integ, clears it and times out.
     - high
     - integ is held at mid-scale from band entry until phase lock. While
       locked, fine steps one code when integ passes three quarters of its
       span, and integ moves back.
     - Logic bench case with a slow frequency ramp after lock (*present*).
   * - R6
     - The ring's start phase in noiseless ngspice is arbitrary, and pull-in
       at 0.015 UI per voting cycle from near the unstable point takes about
       76 bits, so the first compared bits can fail, not repeatably.
     - high
     - The lane starts the ring 0.15 UI from the eye centre that the model
       predicts (L8), and pull-in is budgeted per voting cycle.
     - Lane bench, row lane_phase_error at the first compared bit
       (*present*).
   * - R7
     - At the slow corner a 0.55 UI summer eye less 0.11 UI of random jitter
       leaves 0.16 UI, which dither, 0.05 UI of quadrature error and +-5% of
       duty consume.
     - high
     - Quadrature error at most 0.02 UI, duty 50 +- 2%, summer eye designed
       for 0.65 UI at the slow corner. The model will place the samplers at
       the measured phases.
     - Rows lane_quadrature, lane_duty, ring_quadrature and ring_duty, and the
       model places the samplers at the measured phases (*present*).
   * - R8
     - The transistor lane has only the proportional path. A ring table 0.3%
       off at the handed-over codes delays pull-in past the settling window.
     - medium
     - Band and fine tables are interpolated in two dimensions, and the ring
       is measured at the handed-over codes before the lane runs.
     - Lane bench, row lane_ring_error (*present*).
   * - R9
     - Untrimmed preamp offset (about 22 mV rms at the hysteresis input with
       small devices) adds to the stage's centre. A die at +45 mV re-flips the
       latch as the plate relaxes, so runs of zeros longer than two bits fail
       on about 7% of dies.
     - high
     - Offset at the preamp output plus the stage's centre held within 20 mV
       over mismatch, by sizing or a slow offset loop. Row frontend_centre.
     - *Later*, with the frontend bench (30 mismatch samples).
   * - R10
     - Under a constant-gm bias the window scales as 1/(mobility R), about 93
       to 101 mV at the slow corner, so mismatch reaches the 110 mV limit.
     - medium
     - The feedback pair's tail is a voltage across res_high_po. Row
       hysteresis_window_corners at every corner.
     - *Later*, with the hysteresis bench at all three corners.
   * - R11
     - Error and margin counts stepping by up to 16 a word were to cross as
       Gray code, safe only for steps of one. A sample of 7 going to 10 can
       read 4 or 9.
     - medium
     - Only the word counter crosses as Gray code. Other counts are frozen
       and crossed by a toggle request and acknowledge.
     - Logic bench cases that read the counts while they change, and the
       crossing table of the logic datasheet (*present*). A zero-delay
       simulation cannot show a torn read, so the crossing's structure is
       what protects it.
   * - R12
     - Mismatch samples, jitter searches and fault reruns bring CI to about
       180 CPU minutes, about 100 minutes on 2 cores.
     - medium
     - Every ngspice run takes signoff's header, jitter-tolerance steps use
       at most 1e6 bits, and CI stays under 30 minutes on 8 cores.
     - CI time recorded in the README (*present*).

2. Cases from the second reading
================================

A second reading of the plan and the specification raised three cases. S1 and
S3 live in the logic and are cases of the logic bench. S2 was confirmed on the
first ring and is covered by the ring bench.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Test or run
   * - S1
     - With the far end off or a coupling path open, the plates carry no
       pulses and every sample is 0. Band and frequency pass on the
       reference, phase sees no votes and balances, and a self-synchronising
       checker predicts 0 from zeros, so a dead link is declared locked.
     - high
     - An all-zero run longer than the PRBS order counts as a checker error,
       and phase passes only after a minimum number of votes.
     - Logic bench case with a silent link, ending in a time-out
       (*present*).
   * - S2
     - Locked cold with fine near code 10, the die warms and the constant-gm
       ring current rises (about 10% per 20 C near room temperature). Fine
       and integ offer about 1.6% downward, so fine reaches 0, integ rails
       and lock is lost during payload.
     - high
     - The ring's DAC current is temperature-compensated, and fine is sized
       so that the drift from -40 to 105 C at fixed codes fits on both sides
       of any search result.
     - Confirmed at tt on the schematic with the constant-gm ring current
       (637, 750 and 844 MHz at -40, 27 and 105 C). Fixed by the blended
       Vbe/R ring current and the 8-bit fine. Ring bench at every corner,
       row ring_drift_headroom after a lock at each temperature
       (*present*).
   * - S3
     - After lock is lost during payload, band, frequency and phase succeed
       again, but the check state wants 64 PRBS words while the far end still
       sends payload, so it times out and the flag holds the codes.
     - high
     - A re-acquisition after locked goes from phase to locked on balanced
       votes with transitions present and skips the PRBS check, which stays
       for first training.
     - Logic bench case with lock lost during payload and regained without
       PRBS (*present*).

3. Findings on the first lane
=============================

The first transistor lane was read against the specification and the plan,
netlist by netlist, with runs of single blocks at single corners. Each finding
below was shown by a run or worked through with numbers. The fix is in the
design, and the test or run named beside it covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Preamp offset over 30 mismatch samples at tt is 6.9 mV sigma with the
       resistors and tails counted, and the hysteresis centre 4.4 mV sigma.
       Added sample by sample, the worst reaches 24.7 mV, so about one
       30-sample run in three misses frontend_centre.
     - high
     - A slow offset loop around the preamp. The outputs are filtered and
       fed back through an aux pair and a correction pair into the stage 1
       loads, with a loop gain of about 5 and a corner under 1 MHz.
     - frontend bench, row frontend_centre over 30 mismatch samples at tt,
       and rows frontend_loop_settling and frontend_loop_corner at every
       corner (*present*).
   * - L2
     - The preamp's bandwidth was sized into 25 fF. Its real load, the
       hysteresis and linear inputs and the wire, is about 58 fF a side, which
       gives 2.02 GHz at ss against the 2 GHz needed.
     - medium
     - The preamp is measured with its real next stages as load, with margin.
       Its second pair is shorter and narrower, because the offset loop
       takes out the offset that it was sized for.
     - frontend bench, rows frontend_preamp_gain and
       frontend_preamp_bandwidth at every corner, with the dual-path core
       and the lane's wire as load (*present*).
   * - L3
     - The ring's current spans 2.2 to 1 between ss at 1.71 V and -40 C and
       ff at 1.89 V and 105 C, so no code gives 750 MHz at both points. The
       signoff corners pair ss with heat and ff with cold, which hides it.
     - high
     - A ring current that falls with temperature (S2), with band coverage
       and steps held at three temperatures at each corner.
     - Ring bench at every corner, sweeping -40, 27 and 105 C: rows
       ring_span_low_worst, ring_span_high_worst and ring_drift_headroom
       (*present*).
   * - L4
     - The band step 16 to 17 is 3.56% at ss and -40 C, over the 3.5% limit,
       because frequency follows current more steeply at low current.
     - low
     - Smaller steps in the upper half of the band DAC, checked at the
       low-current end.
     - Ring bench, row ring_band_step at three temperatures (*present*).
   * - L5
     - With D1 arriving 280 ps after ck180, the sampler's slow edge at ss,
       the detector loses 6 of 17 dn votes, and at ss and -40 C it loses
       votes already at 150 ps.
     - medium
     - The vote register is retimed so that a sample as late as the slowest
       sampler plus 50 ps is never lost.
     - bbpd bench at every corner and at -40 and 105 C, rows
       bbpd_wrong_votes, bbpd_lost_votes and bbpd_late_margin, and the
       planted swap of up and dn (*present*).
   * - L6
     - The demux outputs are dynamic and float while div4 is low, and 1 fF
       of coupling from a neighbour moves a floating node by about 0.3 V.
     - low
     - Static outputs.
     - Static word register in the demux netlist, read through the lane's
       comparison and the demux bench (*present*).
   * - L7
     - The lane compared D1 against D0 at seven relative shifts and kept the
       best. Every run came out at a shift of one, so D1's bit came first in
       each pair, against the plan's bit order, because D1 was retimed on the
       clock of its own sampler.
     - high
     - Each stream is retimed half a period after its own sampler, and the
       lane compares at the one bit order of the plan.
     - compare interleaves D0 then D1 only, with a unit test in which a
       D1-first interleave counts errors; demux bench row demux_errors at
       the plan's order (*present*).
   * - L8
     - The lane started the ring from a state chosen on the transistor eye of
       the same data, 0.015 UI from the centre. A free ring drifts under
       0.011 UI in 40 bits, so a dead detector passed the lane.
     - high
     - The start comes from the model's predicted eye centre, 0.15 UI away,
       and the phase error at the first compared bit must be within 0.1 UI.
     - Lane bench, ring started 0.15 UI from the model's eye centre, row
       lane_phase_error (*present*).
   * - L9
     - Phase error, ring error, quadrature error and duty cycle were printed
       with limits in the README, but no row held them.
     - medium
     - Each of them is a row of the project's own configuration.
     - Rows lane_phase_error, lane_ring_error, lane_quadrature, lane_duty,
       ring_quadrature and ring_duty (*present*).
   * - L10
     - A lane run cost about 15 CPU minutes (40 s to load each deck, 18 ring
       runs, a second check run at the stretch corner), so CI with the block
       benches, model and fault reruns would pass 30 minutes on 8 cores.
     - medium
     - KLU on the lane deck, short ring runs in one session, one check run a
       corner.
     - KLU on the lane deck, ring table points run without the samplers'
       transistors and with the bias held at its operating point, block
       runs in a pool of ngspice processes, and a 44-bit check run. A lane
       run still costs 27 to 30 CPU minutes in the CI run of the README,
       and CI stands over budget in signoff/pending (ci_time).

4. Findings on the changed plan
===============================

The plan as changed after the first lane was read once more. The first case
was then confirmed by a run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A ring current of Vbe over res_xhigh_po simulates flat with
       temperature, because ngspice drops the temperature coefficients of
       that resistor's voltage-dependent body, while the kit's model gives it
       about -0.25% per kelvin. On silicon as modelled the current stays
       nearly flat and the ring drifts 14 to 19% again.
     - high
     - The Vbe/R current uses res_high_po, whose temperature coefficients
       ngspice applies, blended with the constant-gm current.
     - Ring bench drift headroom at every corner (*present*); res_xhigh_po
       is not used in the bias block.
   * - C2
     - The band search leaves the target 0 to 3.9% above the band found.
       With a 7-bit fine of 0.06% a code and 4.4% of drift each side, 127
       codes must cover 11.5%, and no hold code fits.
     - high
     - fine is 8 bits with an LSB of 0.05 to 0.1% at every band.
     - Ring bench rows ring_fine_lsb_min, ring_fine_lsb_max and
       ring_drift_headroom (*present*).
   * - C3
     - A lock lost after the die warmed returns to band with fine where the
       drift left it, so the frequency search cannot reach the target and
       times out.
     - high
     - Band and fine's hold code are reloaded on entry to band.
     - Logic bench case with lock lost after fine moved at least 30 codes
       (*present*).
   * - C4
     - A link that goes silent after lock gives no votes, so integ freezes and
       never rails, and lock and rx_valid stay high on constant words.
     - high
     - Locked is left when fewer than 64 votes arrive in a 64-word window.
       The loss of signal is reported and the sequencer waits for
       transitions.
     - Logic bench case with the link going silent after lock and returning
       (*present*).
   * - C5
     - A free ring 0.1% fast, started 0.15 UI late, drifts to 0.086 UI by the
       first compared bit, inside the 0.1 UI bound, so a dead detector could
       still pass.
     - medium
     - The start is placed on the side from which the free ring drifts away,
       and the bench prints the up and dn counts over the settling window.
     - Lane bench starts on the side the free ring drifts away from and
       prints up_count and dn_count (*present*).
   * - C6
     - After the 256-cycle fine search the ring may be 0.49% low against a
       0.2% acceptance, and one fine code per 1024-cycle window takes up to
       five windows, past the frequency time-out.
     - medium
     - Each 1024-cycle window moves fine by the measured error through the
       fine step, at most three windows. Band windows are 128 cycles.
     - Logic bench lock cases and the model bench's lock time, row
       model_lock (*present*).
   * - C7
     - D1 retimed on ck0 changes just as the demux's div2 flop samples it,
       leaving about one flop delay of setup.
     - medium
     - Each demux shows its setup and hold margins into the divided-clock
       flops at every corner.
     - Demux bench rows demux_setup_margin and demux_hold_margin at every
       corner (*present*).

5. Findings on the trained lane and the drawn core
==================================================

The project as it stood after the dual-path core was drawn was read again on
copies of the project, by single benches at single corners, the logic bench
with one rule removed at a time, an Icarus test and a stock OpenROAD run to
clock-tree synthesis. A test marked *present* runs in CI. A test marked
*later* comes with the named part, which stands in signoff/pending until it
exists.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A time-out during a re-acquisition set the sticky flag as on first
       training, so a second pause of the far end (30 us in phase, or 80 us
       from frequency) held the codes for good.
     - high
     - During a re-acquisition a phase time-out with fewer than 256 votes is
       a pause and returns to the wait for transitions with the loss
       reported. The other time-outs stay sticky (W1).
     - Logic bench cases with two pauses after lock, the link returning each
       time (*present*).
   * - V2
     - Entering band from locked, wait or a restart, the detector's start
       rose on the edge where the old 1024-cycle window reported done, so
       band judged a stale count of about 1000 and cleared band bit 4.
     - medium
     - A window that ends in the cycle in which a state starts a new one is
       ignored.
     - Logic bench case that leaves locked on the cycles around a window's
       end (*present*).
   * - V3
     - word_run, integ_en, pd_en and lock were decoded from the 3-bit state,
       so the change from phase to check or locked could glitch word_run
       low or pulse lock and rx_valid.
     - medium
     - Every enable that crosses a domain or leaves the logic is a flop
       output registered from the next state.
     - Structural check of the synthesised netlist in the logic tests
       (*present*).
   * - V4
     - A far end 6000 ppm off locked, railed integ, passed phase, skipped
       check and left again, 8 times in 600 us, with no flag.
     - low
     - Exits from locked on a frequency error or a railed integ are counted,
       and too many within a window set the lock-unstable flag.
     - Logic bench case with the far end beyond the lock range
       (*present*).
   * - V5
     - The logic bench passed with one rule removed at a time for nine rules
       of the sequencer, among them the balance rule, the vote minimum, the
       hold reload on band entry and the loss threshold, because the silent
       cases give exactly zero votes.
     - medium
     - Every rule gets a case that fails when it is removed or reversed,
       with sparse transitions on both sides of each vote threshold.
     - Rule table of the logic datasheet, one patch a rule applied to a copy
       (*present*, run once outside CI).
   * - V6
     - The stock flow maps adders to full- and half-adder cells of 1.0 to
       1.2 ns at the slow corner, and left the word domain 2.84 ns short of
       5 ns and the reference domain 3.54 ns short of 10.667 ns.
     - high
     - The error popcount, the run windows, the margin hits, the fine trim
       and the word-domain clear are pipelined without changing what the
       logic decides.
     - Flow bench rows flow_setup_slow, flow_hold_slow, flow_setup_fast and
       flow_hold_fast with a 5% derate (*present*); the logic bench before
       and after, compared in the logic datasheet.
   * - V7
     - The model took the mean of the detector's two vote latencies (918 and
       2251 ps at tt), and the latency run accepted up and dn in either
       order.
     - medium
     - Each half of the votes acts after its own measured latency, and the
       latency run judges the votes against their fixed order.
     - Model bench latency run, which stops on a detector with its outputs
       swapped (*present*).
   * - V8
     - The lane's start lay 0.15 UI from the model's eye centre, which is
       0.09 to 0.16 UI from the transistor eye's, so the start error was
       0.014 UI at ss and a dead detector stayed inside the 0.1 UI row.
     - high
     - The start is placed 0.15 UI from the transistor eye centre of the
       check run, on the drift side.
     - lane_start_offset (at least 0.12 UI at bit 2), lane_pull_in_votes
       (at least 8 net votes toward the centre) and lane_centre_error
       (within 0.1 UI) (*present*). A short pilot run corrects for the
       detector's flops, which leave the operating point with up asserted.
       A copy with the detector's outputs held, run once at ss, failed
       lane_phase_error and lane_pull_in_votes.
   * - V9
     - The ring bench read band steps at 0 to 1 and 16 to 17 only. The step
       from 23 to 24 is 4.35 to 5.04%, and the fine step at band 24 0.1004%
       at ss and -40 C.
     - high
     - The band DAC's units at bands 8, 16 and 24 compensate the switched
       diodes, and the bench reads every segment's first step and every
       boundary.
     - ring_band_step, ring_fine_lsb_max and ring_fine_lsb_min read at bands
       0, 7, 8, 15, 16, 23, 24, 30 and 31 at -40, 27 and 105 C, and
       ring_dn_toggled_step with dn at the vote rate (*present*; the toggled
       step misses at ff and is pending).
   * - V10
     - With the linear stage's inputs swapped the summer eye at ss is
       0.61 UI and 220 mVppd and passes both summer rows.
     - medium
     - A row on the linear stage's gain with its sign, and on its bandwidth,
       on the extracted core.
     - frontend_linear_gain, frontend_linear_summer_gain and
       frontend_linear_bandwidth with their _ends rows, and the fault
       linear_inputs_swapped (*present*). The first bandwidth run found
       2.92 GHz at ss, 105 C, which a new placement of the stage mended.
   * - V11
     - The front-end benches never ran cold at ss or hot at ff. At ff,
       1.71 V and 105 C the preamp gives 9.46 dB against 10 dB.
     - medium
     - The hysteresis and frontend benches run at both temperature ends at
       every corner.
     - The _ends rows of the hysteresis and frontend benches at -40 and
       105 C and 1.71 and 1.89 V at every corner (*present*). The preamp's
       first stage was raised to 1.5 mA and holds 11.4 dB at its worst end.
   * - V12
     - Samplers printed only the mean of their two thresholds, hiding 10 to
       14 mV of decision memory at ff and -40 C, and the model's monitor had
       no memory, so its margin scan was optimistic.
     - medium
     - Both thresholds are printed and a row holds 10 mV resolving within
       200 ps after the opposite decision. The model's monitor decides
       against its rising or falling threshold.
     - The sampler bench's rows sampler_resolution, sampler_wrong_decisions
       and sampler_weak_tests at every corner at -40 and 105 C, and the
       model bench's printed rising and falling thresholds (*present*).
       sampler_resolution misses at ss after five recorded attempts and is
       pending. D0's larger memory came from the monitor's clock load on
       ck0 acting through the sampler's latch, which a new latch mended.
   * - V13
     - The model's stage decks drive through 50 ohm against sources of about
       390 ohm and 1.2 kohm, and the core bench uses an ideal bias and a
       300 ohm source.
     - medium
     - Every bench drives a block through its real previous stage or that
       stage's measured impedance, with the real bias.
     - Model agreement printed at every corner by the lane bench (*present*
       in part). The model's stage and summer runs drive the extracted core
       from the preamp's measured output impedance on the real bias, and the
       core bench takes the bias block and the preamp. The monitor bench and
       the model's monitor runs still drive the summer's schematic, because
       the summer's inputs lie inside the drawn core (pending real_sources).
   * - V14
     - The drawn core needs 82 to 93 mV pulses against 62 mV for its
       schematic, and no row sees pulses.
     - low
     - The core bench prints the smallest pulse that flips the extracted
       core.
     - core_pulse in the core's configuration, at most 160 mV on the
       extracted core (*present*).
   * - V15
     - CI took 415 CPU minutes and 66 minutes on 8 cores, six lane runs
       about 230 of them.
     - high
     - The ring fault aims at a row held at the typical corner, the
       monitor's codes are measured only for a scan, the lane drops what no
       lane row reads, and the lane deck's step comes from a convergence
       study.
     - CI's CPU and wall time by bench from signoff's run folders
       (`make cost`), in the README and the datasheet (*present*). The ring
       fault aims at model_lock_typical, the monitor is measured only for a
       margin scan, the lane drops its monitor and table checks, and the
       lane deck's 15 ps step comes from the study in doc/lane_step.rst.
       The aim is still missed (pending ci_time).
   * - W1
     - Sending every time-out of a re-acquisition to the wait would loop for
       ever on a real fault, such as a ring outside every band or a far end
       2% off.
     - high
     - Band and frequency time-outs stay sticky, only a phase time-out with
       too few votes is a pause, and four time-outs in a row set the flag.
     - Logic bench cases with the ring outside every band and a far end 2%
       off after lock, each ending in a flagged time-out (*present*).
   * - W2
     - The cuts of V15 reach about 370 CPU minutes, not 300, and a lane run
       stays a serial chain of 27 to 31 minutes on any number of cores.
     - high
     - The lane's ring table covers the band search's path and a local grid
       only, and its check run stops once its figures are taken.
     - The lane reads 13 ring points where the full table had 41, chosen by
       the codes that the model's lock asks for, and its check run is cut to
       the 42 bits that its eye needs (*present*). CI's time by bench is in
       the README and the datasheet, and the aim is still missed (pending
       ci_time).
   * - W3
     - Compensating the band DAC at band 24 raises fine's step there to about
       0.103 to 0.106%.
     - medium
     - The fine diode is rescaled with the compensation, which is sized at
       fine's hold code.
     - ring_fine_lsb rows at bands 24 and 31, and the ring bench stops if the
       logic's hold code moves from the one the units were sized at
       (*present*).
   * - W4
     - Runs at both temperature ends of the locked corners never reach ff at
       1.71 V and 105 C.
     - medium
     - The front-end benches run at both supply ends too.
     - The _ends rows at 1.71 and 1.89 V (*present*).
   * - W5
     - A registered clear moves every 64-word window by a word, so the logic
       bench's log cannot stay identical after the pipelining.
     - low
     - The same decisions and verdicts are required, with windows and times
       within one word.
     - The logic bench before and after, compared in the logic datasheet.
