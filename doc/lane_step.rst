==================================
Lane deck time step and check run
==================================

The lane bench simulates the whole transistor lane with one deck,
benches/model/lane.spice, three times at each corner. The check run keeps
pd_en low and measures the summer eye's centre and the free ring. The pilot
run of 10 bits shows where the ring's start lands, and the lane run of 219
bits gives the lane's figures. All three share the deck's largest time step
(the first argument of its tran line), so a step is chosen only if the
figures of all three hold. Every figure below comes from the schematic lane
of the lane bench at ss (1.71 V, 105 C), band 31, fine 116 and integ 34,
with KLU.

1. Check run length
===================

The check run gives the summer eye's centre (latency_ui), the free ring's
frequency, quadrature error and duty, the plate swing that scales the driver
for the 150 mVppd case, and the ring's state at the capture instant, which
lies between 10 ns and 10.67 ns. The eye tool opens a bin only where it
holds at least 32 slots, and the first 10 bits are skipped, so the eye sets
the run's length. The other figures were taken long before its end.

The fewest bits were found from the 44-bit check run of the lane run at ss
of commit f254f73. Its wave and sent bits were cut at the stop time of each
shorter run, and the bench's own check figures were read from the cut
files. The table gives the result.

====== ========= ============ =========== ============ ======== ==========
Bits   Stop (ns) Eye centre   Free ring   Quadrature   Duty (%) Plate
                 (UI)         (MHz)       (UI)                  (mVppd)
====== ========= ============ =========== ============ ======== ==========
44     32.67     0.9609       749.054     0.018469     50.762   261.41
43     32.00     0.9609       749.059     0.018475     50.761   261.41
42     31.33     0.9609       749.059     0.018472     50.761   261.41
41     30.67     1.1797       749.064     0.018476     50.761   261.41
40     30.00     none         749.064     0.018479     50.760   261.41
====== ========= ============ =========== ============ ======== ==========

At 41 bits the bins less than 1 UI after launch hold only 31 slots, so the
eye opens only above 1 UI, reads 0.375 UI wide, and its centre moves by
0.22 UI. At 40 bits no bin is open. Skipping fewer
bits does not help, because the first bits after the idle line are not
settled: with 32 slots after 6, 4 or 2 skipped bits the centre reads 0.773,
0.711 and 0.711 UI. The ring's first ck0 rise (11.132 ns) is the same in
every case. The check run therefore stops after 42 bits (CHECK_BITS).

2. Time step study
==================

The lane run folder of the same ss run was simulated again at a largest
step of 20 ps and 40 ps with benches/lane_step.py (commit c8cac37), from
its own setup.spice, that is with the same codes, the same driver and the
same captured ring state. The 10 ps figures are those of the lane run
itself, read by the same script. The following table gives the figures
with the margin of each row at 10 ps.

============================== ========== ========== ========== ===============
Figure                         10 ps      20 ps      40 ps      Row margin
============================== ========== ========== ========== ===============
Errors in compared bits        0          0          0          0 allowed
Compared bits                  127        127        127        127 needed
Summer eye width (UI)          0.7969     0.7969     0.7969     0.247
Summer eye height (mVppd)      561.1      540.8      551.9      411
Phase error at bit 64 (UI)     0.0044     0.0399     0.0366     0.096
Start phase error (UI)         0.1478     0.1512     0.1568     0.028
Energy (pJ/bit)                10.462     10.467     10.474     29.5
Quadrature error (UI)          0.01843    0.01871    0.01794    0.0016
Duty (%)                       50.765     50.708     50.697     1.24
Up, down votes                 15, 5      15, 5      16, 4
Votes toward the centre        10         10         12         2
Plate swing (mVppd)            261.5      262.2      264.1
============================== ========== ========== ========== ===============

The next table gives ngspice's statistics of each run (rusage all). The
10 ps CPU time is the bench's own figure for the lane run, which also holds
its few seconds of measurements.

============================== ========== ========== ==========
Statistic                      10 ps      20 ps      40 ps
============================== ========== ========== ==========
Time points                    15631      12387      11376
Rejected time points           0          1839       2882
Iterations                     62977      51341      49959
Netlist expansion and parsing  65.3 s     74.2 s     72.7 s
Matrix load                    631.1 s    564.3 s    556.2 s
Matrix factor                  74.0 s     65.0 s     63.9 s
Matrix solve                   23.3 s     20.6 s     20.3 s
Transient analysis             856.4 s    755.0 s    734.1 s
CPU of the run                 811.8 s    676.3 s    662.0 s
============================== ========== ========== ==========

The machine was shared with other runs, so the times are good to about 10%.
The analysis times exceed the CPU time of the whole run, so they are
elapsed times.

3. Chosen step
==============

A step is accepted when it moves none of the lane's figures by more than
half of its row's margin at 10 ps. At 10 ps nearly every point lay on the
cap, and from 20 ps on the error control sets most steps itself, as the
rejected points show. 20 ps meets the rule and saves about 17% of the lane
deck's CPU. 40 ps saves only about 2% more, and it moves the votes toward
the centre by 2 (a margin of 2) and the start phase error by 0.009 UI.

The lane deck was then simulated again at 15 ps from the same folder. It
gave no errors in 127 bits, an eye of 0.7969 UI and 561.3 mVppd, a phase
error of 0.0118 UI at bit 64, a start phase error of 0.1523 UI, 16 up and
5 down votes (11 toward the centre), 10.465 pJ/bit, a quadrature error of
0.01873 UI and a duty of 50.735%. It took 11202 time points with 365
rejected, 47480 iterations and 599.6 CPU seconds, fewer than at 20 ps,
because far fewer points are rejected. Every figure lies nearer the 10 ps
run than at 20 ps, so the deck's step is 15 ps. The lane bench run of
section 4 was made at 20 ps, before the 15 ps runs, and has not been
repeated at 15 ps.

The phase error at the first compared bit moves from 0.004 to 0.040 UI,
which is within its rule. The loop dithers about the centre, and each vote
moves ck0 by 0.02 UI, so the phase read at one instant moves by one or two
votes with a small change in the edges while the vote counts stay the same.

The check and pilot runs share the step. The table gives their figures at
10 ps, from the ss run above, and at 20 ps, from the lane bench run of
section 4.
The driver swing is the one that the check run's plate swing gives for the
150 mVppd case of the same runs.

============================== =============== ===============
Figure                         10 ps, 44 bits  20 ps, 42 bits
============================== =============== ===============
Check eye centre (UI)          0.9609          0.9609
Free ring (MHz)                749.054         748.565
Free quadrature error (UI)     0.01847         0.01876
Free duty (%)                  50.762          50.729
Driver for 150 mVppd (Vppd)    0.45904         0.45910
Pilot start error (UI)         0.0928          0.0949
============================== =============== ===============

The free ring reads 0.065% slower at 20 ps, while cutting the bits moves it
by under 0.001% (section 1). No row reads this figure. The bench uses it
for the side toward which the free ring drifts, and the shift is away from
750 MHz at ss, so the side is unchanged there. In the CI run of commit
c1a82ff the free ring read 749.745 MHz at tt and 749.883 MHz at ff, also
below 750 MHz, so a slower reading keeps the side at those corners too.
The free drift over the settling window, which the bench prints and no row
reads, grows from 0.081 to 0.122 UI at ss.

The check run of the same ss run was also simulated again with its 44 bits
at 15 ps and 20 ps, which separates the step from the cut in bits. The
table gives the result.

============================== ========== ========== ==========
Figure                         10 ps      15 ps      20 ps
============================== ========== ========== ==========
Check eye centre (UI)          0.9609     0.9609     0.9609
Free ring (MHz)                749.054    748.747    748.562
Free quadrature error (UI)     0.01847    0.01887    0.01872
Free duty (%)                  50.762     50.732     50.733
Plate swing (mVppd)            261.41     261.47     261.38
First ck0 rise (ns)            11.1321    11.1374    11.1408
Time points                    3390       2423       2857
Rejected time points           0          86         469
Iterations                     13641      10316      11599
CPU of the run (s)             196.4      175.0      181.4
============================== ========== ========== ==========

The free ring's reading falls by 0.041% at 15 ps and 0.066% at 20 ps, so
the 10 ps reading has not settled either. At 15 ps the error control rejects
far fewer points, and the check run needs fewer iterations than at 20 ps.
The pilot run of the same ss run, simulated again at the same eye centre,
reads a start error of 0.0959 UI at 15 ps and 0.0963 UI at 20 ps against
0.0928 UI at 10 ps, in 3021 and 3696 iterations against 4079.

4. Lane run with both cuts
==========================

The lane bench at ss was run with the check run of 42 bits and the 20 ps
step (commit f8d7656), and its figures are compared with the 10 ps run of
commit f254f73 and the CI run of commit c1a82ff. Each run also made the
150 mVppd case, which ended with no errors in 127 bits every time. The
table gives the figures and the CPU time of the three transistor decks.

============================== ========== ========== ==========
Figure                         c1a82ff    f254f73    f8d7656
============================== ========== ========== ==========
Errors, compared bits          0, 127     0, 127     0, 127
Summer eye width (UI)          0.7969     0.7969     0.7969
Summer eye height (mVppd)      561.1      561.1      542.7
Phase error (UI)               0.0044     0.0044     0.0361
Start offset (UI)              0.1478     0.1478     0.1480
Votes toward the centre        10         10         10
Eye centre error (UI)          -0.0547    -0.0547    -0.0547
Energy (pJ/bit)                10.462     10.462     10.467
Quadrature error (UI)          0.01843    0.01843    0.01873
Duty (%)                       50.765     50.765     50.705
Check run CPU (s)              238.5      196.4      198.6
Pilot run CPU (s)              125.0      98.3       130.4
Lane deck CPU (s)              865.7      811.8      668.5
Whole lane run CPU (s)         2244.4     1814.4     1767.0
Check, pilot, lane iterations  -          80697      65552
============================== ========== ========== ==========

Other runs loaded the machine more during the run of commit f8d7656, so its
check and pilot runs cost as much CPU time as before or more, although they
took 19% and 15% fewer iterations. The deck's load and expansion (about
65 s a run) does not depend on the step. The iterations of the three decks
fell by 19%, and the lane deck alone saved 135 CPU seconds in the step study
of section 2, where both runs shared similar load.

5. Rerun
========

The script reruns one run folder of the lane bench (lane, check or pilot)
at a given step into a new folder and prints its figures and statistics::

    python3 benches/lane_step.py RUN_FOLDER 20p NEW_FOLDER [--centre-ui 0.9609]

A pilot folder needs the check run's eye centre (--centre-ui). The run
folder must hold lane_run.json, which the lane bench writes from commit
f254f73 on. ngspice must read signoff's start-up file of the same run
(spice/.spiceinit above the run folder, or --init), because it sets
ngbehavior=hsa and the lane's operating point differs without it. The
pilot run of the CI run of commit c1a82ff read 0.071 UI instead of its
0.093 UI without that file, so the script stops if it is missing.
