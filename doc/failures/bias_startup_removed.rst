======================================
Bias block without its start-up device
======================================

Case
  The bias start-up bench must fail a bias block that does not start. It was
  run at tt, ss and ff, each at -40 and 105 C, on a copy of the project with the
  planted patch tests/faults/bias_startup_removed.patch applied, which
  removes XMS3, the nfet that pulls the core's pfet gates (p1) down while
  the core carries no current.

Result
  At tt, from either supply ramp (10 ns and 1 us, from 0 V), every output stayed
  below 0.001 uA to the end of the 4 us run, so the beta multiplier held its
  zero-current state. The operating point still found the working state
  (61.7, 61.7 and 39.2 uA at tt and -40 C), because the DC solution starts
  from other nodes than a dead supply does. The table gives the bench's
  figures at tt.

  .. list-table::
     :header-rows: 1

     * - Temperature
       - started
       - start_ns
       - level_pct
       - op_ratio
     * - -40 C
       - 0
       - 3990
       - 100
       - 0.823
     * - 105 C
       - 0
       - 3990
       - 100
       - 0.815

  bias_started, bias_start_time and bias_level missed, and
  bias_operating_current was met. At ss and ff the figures were the same at
  both temperatures (started 0, start_ns 3990, level_pct 100), with op_ratio
  0.708 to 0.727 at ss and 0.937 to 0.995 at ff. The same bench on the unchanged block
  gave started 1, start_ns at most 151 and level_pct under 0.001 at tt.
  The patch is kept as a fault of the configuration against bias_started.

Source
  Schematic figures from signoff sim of the bias_startup bench with the
  rows' temperatures, on a copy of the project with the patch applied,
  outside CI. The tt run used the bench as committed in 5bd199f, and the ss
  and ff runs the bench of 1e224c0, which prints the same figures and each
  output's start time besides.
