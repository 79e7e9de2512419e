==========================================
Logic flow too costly for its bench budget
==========================================

Symptom
  The flow bench (flow/run.sh through benches/flow.sh, three threads) took
  1380 s of wall time and 50 CPU minutes for a block of about 4,570 cells,
  against the 8 CPU minutes that the architecture gives the bench
  (section 7). Detailed routing took 2203 CPU seconds and global routing
  518; every other step together took less than 4 minutes.

Cause
  Pin access for the 6,530 instances (4,775 cells and 1,755 tap cells, 202
  unique) costs about 7 CPU minutes on three threads, and the flow ran it
  three times. Global routing runs it before it routes (6:37). The detailed
  router ran it again from scratch (7:05), and once more (7:23) after the
  antenna repair that follows detailed routing had inserted one diode and
  the flow routed again. That was 21 of the 50 CPU minutes.

  Pin access does not depend on the floorplan or the power grid. On the
  same placed design it took 7:04 with the grid and 6:52 with the grid's
  wires deleted, and in a flow on a die of 309 um instead of 366 um it took
  7:18. Its time goes to the design rule checks of candidate access points
  and of the patterns of abutting instances, and about half of that is spent
  in the C library's allocator: on one thread it took 5:31, on three 7:04,
  and with jemalloc 3:43 and 4:31.

  The rest of detailed routing is its repair iterations. The first pass
  leaves about 2,300 violations, most of them metal 1 shorts and spacing.
  Global routing puts nearly all the wiring on metal 1 and 2 (26 and 28% of
  their capacity) and almost none on metal 3 and 4 (3 and 5%), so most
  wires run on the layer where the cells' pins are reached. Each of the
  first four iterations costs 3 to 5 CPU minutes before the count falls
  below 20.

Fix
  The first detailed route takes the access points that global routing left
  in the database (-no_pin_access, added by a hook that flow/run.sh writes
  into the run folder as PRE_DETAIL_ROUTE_TCL). The hook leaves any later
  route to run pin access, since a diode from the antenna repair has no
  access points: with -no_pin_access on every route (trial T3) the second
  route stopped with DRT-0218 on the diode's net. The flow runs with
  jemalloc in place of the C library's allocator where it is installed
  (/lib/x86_64-linux-gnu/libjemalloc.so.2, Debian libjemalloc2). Global
  routing's antenna repair runs with a 20% ratio margin (a second hook, as
  PRE_GLOBAL_ROUTE_TCL), which is stricter than the rule: in T7 it added
  six jumpers and four diodes where it had added one jumper, and the check
  after detailed routing then found nothing, so no second route was needed.
  The SDC, clocks, corners, derate, margins, port constraints and floorplan
  are unchanged.

  The trials follow. Each made one change to the sources as merged, or to
  the trial that it names. Wall time is the bench's; CPU minutes are user
  plus system. The figures are setup and hold slack at the slow corner, then
  at the fast corner (ns), then route and antenna violations; the derate
  read 5% in every finished run.

  ===== =========================== ======= ======= ==============================
  Run   Change                      Wall s  CPU min Result
  ===== =========================== ======= ======= ==============================
  base  none (signoff run)          1380    50.0    0.253, 0.265, 0.880, 0.121;
                                                    0, 0
  T1    CORE_UTILIZATION 50,        stopped         pin access in global routing
        PLACE_DENSITY 0.60                          7:18; wirelength 178,923 um
                                                    against 184,533
  T2    jemalloc                    stopped         pin access 4:57 in global
                                                    routing (6:56 in T3), 4:35 in
                                                    detailed routing; first pass
                                                    4:26 (4:33), 2,336 violations
                                                    in both
  T3    -no_pin_access on every     876     30.2    failed: first route 17:14 CPU
        detailed route                              to 0 violations, then DRT-0218
                                                    on the diode's net
  T4    T3 with jemalloc            stopped         abandoned once T3 failed
  T5    T4 with -no_pin_access on   901     31.9    0.075, 0.277, 0.862, 0.119;
        the first route only,                       0, 0
        NUM_CORES=3
  T6    T5 on NUM_CORES=2           1125    31.6    the same as T5
  T7    T5 with a 20% ratio margin  743     24.5    0.063, 0.275, 0.862, 0.118;
                                                    0, 0
        on the global router's
        antenna repair
  ===== =========================== ======= ======= ==============================

  T1, T2 and T4 were stopped to free cores once their question was
  answered, so they have no figures. In T5, global routing took 5.9 CPU
  minutes (pin access 4:19), the first detailed route 15:42 without pin
  access, and the route after the antenna diode 5.4 (pin access 3:36). The
  slack at the slow corner fell from 0.253 to 0.075 ns against the baseline
  because the trials' placement differs from the baseline's. No run of the
  unchanged flow on the trials' sources was finished, but the placed
  database is identical in T3, T5 and T6, the first pass of detailed routing
  left 2,336 violations both with its own pin access (T2) and with global
  routing's (T3, T5), and the counts per iteration (2,336, 948, 878, 167,
  20, 0) are the same in T3, without jemalloc, and in T5.

  The bench runs on two threads unless NUM_CORES is given. Two and three
  threads cost the same CPU time (31.6 and 31.9 minutes), and the third
  saved 224 s of 1125 s of wall time, since most steps use one thread.

  The aim of about 10 CPU minutes is not reached: the flow as committed
  (T7) costs 24.5 CPU minutes and 743 s on three threads, three times the
  bench's budget of 8. T7 was not repeated on two threads. What remains is
  the detailed router's route (14.4 CPU minutes, mostly its first four
  iterations), global routing (5.3, pin access 3.7 of it) and the other
  steps (about 4). Moving global routing off metal 1 with a per-layer
  adjustment (a FASTROUTE_TCL of the project's own, in place of the
  platform's uniform 0.2) is the next trial and was not run. A run on one
  thread was not made.

Source
  The baseline is the signoff run of the flow bench in
  /tmp/flow/signoff5/spec/flow/tt. Each trial is `NUM_CORES=N bash
  benches/flow.sh /tmp/flowcost/NAME` on a copy of the sources with its
  change, on a machine with other work beside it. CPU times are user plus
  system, from the bench's time or each step's log. The pin access
  figures are one `pin_access` command in openroad on the baseline's
  4_cts.odb, on one and three threads, as stored, with the power grid's
  special wires deleted, and with jemalloc preloaded. The trials began from
  the sources as merged; their placement differs slightly from the
  baseline's (203 unique instances at detailed routing against 211).
