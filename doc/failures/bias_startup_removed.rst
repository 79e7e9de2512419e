======================================
Bias block without its start-up device
======================================

Case
  The bias start-up bench must fail a bias block that does not start. It was
  run once at tt, at -40 and 105 C, on a copy of the project with the
  planted patch tests/faults/bias_startup_removed.patch applied, which
  removes XMS3, the nfet that pulls the core's pfet gates (p1) down while
  the core carries no current.

Result
  From either supply ramp (10 ns and 1 us, from 0 V) every output stayed
  below 0.001 uA to the end of the 4 us run, so the beta multiplier held its
  zero-current state. The operating point still found the working state
  (61.7, 61.7 and 39.2 uA at -40 C), because the DC solution starts from
  other nodes than a dead supply does. The table gives the bench's figures.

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
  bias_operating_current was met. The same bench on the unchanged block
  gave started 1, start_ns at most 151 and level_pct under 0.001 at tt.
  The patch is kept as a fault of the configuration against bias_started.

Source
  Schematic figures from signoff sim of the bias_startup bench at tt with
  the rows' temperatures, on a copy of the project holding the bench as
  committed in 5bd199f, with the patch applied, outside CI.
