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
     - *Later*, with the logic bench (target in the top quarter of a band gap)
       and the model's lock from every band at each corner. The ring's band
       and fine tables are measured by the lane bench today.
   * - R2
     - With the phase detector active during the frequency search, the
       bang-bang loop pulls the ring within about 0.75% of the data rate, the
       reference count reads on target for any fine code, and integ rails.
     - high
     - The detector has an enable (pd_en), held low in start, band and
       frequency.
     - bbpd has pd_en now; the lane bench runs its check run with pd_en low
       (*present*). The logic bench check of pd_en in each state comes
       *later*, with the logic.
   * - R3
     - Accepting the frequency within 2 counts of 512 plus one count of gating
       passes 0.59% of error, more than integ's reach of 0.5%, so phase lock
       times out.
     - high
     - The frequency state ends on a 1024-cycle window within 1 count (0.2%),
       and integ spans at least +-0.6%.
     - *Later*, with the logic bench (residual at the acceptance edge) and the
       model's lock rows.
   * - R4
     - Once locked, payload data makes the self-synchronising checker flag
       nearly every word, lock is dropped and the check state times out with
       the flag set. One bit error discards a good lock.
     - high
     - The checker gates only the entry to locked. Lock is left only on a
       frequency error beyond 4 counts of 1024 or a railed integ. Checker
       errors only count in a register.
     - *Later*, with the logic bench (PRBS to payload after lock, and a
       single injected error).
   * - R5
     - A few kelvin of drift after lock rails integ. Relock then calibrates
       against the railed integ, clears it and times out.
     - high
     - integ is held at mid-scale from band entry until phase lock. While
       locked, fine steps one code when integ passes three quarters of its
       span, and integ moves back.
     - *Later*, with the logic bench (slow frequency ramp after lock).
   * - R6
     - The ring's start phase in noiseless ngspice is arbitrary, and pull-in
       at 0.015 UI per voting cycle from near the unstable point takes about
       76 bits, so the first compared bits can fail, not repeatably.
     - high
     - The lane starts the ring from a captured state that puts ck0 on the
       summer eye centre, and pull-in is budgeted per voting cycle.
     - Lane bench prints phase_error_ui at the first compared bit
       (*present*).
   * - R7
     - At the slow corner a 0.55 UI summer eye less 0.11 UI of random jitter
       leaves 0.16 UI, which dither, 0.05 UI of quadrature error and +-5% of
       duty consume.
     - high
     - Quadrature error at most 0.02 UI, duty 50 +- 2%, summer eye designed
       for 0.65 UI at the slow corner. The model will place the samplers at
       the measured phases.
     - Lane bench prints quadrature_error_ui and duty_pct at the samplers
       (*present*). The ring bench and the model's use of them come *later*.
   * - R8
     - The transistor lane has only the proportional path. A ring table 0.3%
       off at the handed-over codes delays pull-in past the settling window.
     - medium
     - Band and fine tables are interpolated in two dimensions, and the ring
       is measured at the handed-over codes before the lane runs.
     - Lane bench prints ring_error_pct (*present*).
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
     - *Later*, with the logic bench (counts read while they change) and the
       logic's crossing list.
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
S3 live in the logic, which is not built yet, so they were not simulated.
S2 was simulated on the ring as it stands and holds (see below). Each rule is
part of its part's description, and each case stands in signoff/pending until
its test exists and passes.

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
     - *Later*, with the logic bench: a silent-link case that must end in a
       time-out.
   * - S2
     - Locked cold with fine near code 10, the die warms and the constant-gm
       ring current rises (about 10% per 20 C near room temperature). Fine
       and integ offer about 1.6% downward, so fine reaches 0, integ rails
       and lock is lost during payload.
     - high
     - The ring's DAC current is temperature-compensated, and fine is sized
       so that the drift from -40 to 105 C at fixed codes fits on both sides
       of any search result.
     - Confirmed at tt on the schematic, by a run of the ring with the bias
       block outside CI at band 16,
       fine 36 and integ 32: 637 MHz at -40 C, 750 MHz at 27 C and 844 MHz
       at 105 C (+0.19%/C), following the bias current (+0.18%/C). Still
       open. The ring bench's drift case comes *later*, with the
       compensated bias.
   * - S3
     - After lock is lost during payload, band, frequency and phase succeed
       again, but the check state wants 64 PRBS words while the far end still
       sends payload, so it times out and the flag holds the codes.
     - high
     - A re-acquisition after locked goes from phase to locked on balanced
       votes with transitions present and skips the PRBS check, which stays
       for first training.
     - *Later*, with the logic bench: a payload re-lock case.
