=========================================
Logic short of both clocks after the flow
=========================================

Symptom
  A rough estimate from synthesis alone put the word domain about 1.2 ns
  short of its 5 ns period and the reference domain 2 ns inside its
  10.667 ns (logic word paths failure note). Through the stock flow, with
  the clock tree and a 5% derate, the slow corner (ss_100C_1v60) left the
  word domain 2.84 ns short on the checker's 16-input error count and the
  reference domain 3.54 ns short on the fine trim's rounding, shift and add.
  The first run of the project's own flow script, on the logic of commit
  61c38a4, read -2.49 ns at global routing on the error count
  (prbs_checker.errors to error_count) and -0.15 ns on the trim (trim_shift
  to fine).

Cause
  The flow maps every adder to the platform's full- and half-adder cells,
  which take 1.0 to 1.2 ns each at the slow corner, and the clock tree adds
  about 1.7 ns of latency with its own skew. A 16-input count is four adder
  cells deep and missed by itself. With the count split into registered
  halves an 8-input count through the same cells still missed by 1.03 ns
  after the clock tree (commit 8cd5a77), and pd_en, decoded from the state,
  missed a first 4 ns bound on the code outputs by 0.41 ns. With adders
  mapped to gates the checker's run windows set the worst path (-0.01 ns at
  global routing, commit f94a3ac). Once the taps and runs were registered,
  the 29-transition quiet window of PRBS31 did (-0.20 ns, commit 0e897c7),
  and taking it from registered transitions made it worse (-2.71 ns after
  the clock tree, commit 09479fa). abc builds the sixteen overlapping
  reductions of one order as one shared chain of OR gates. A delay target
  for abc (ABC_CLOCK_PERIOD_IN_PS, commit c2a028b) left the netlist
  unchanged, because the flow's abc script does not use it.

Fix
  The error count is split into registered halves, the checker's taps and
  runs are registered before they are combined and selected, and its quiet
  windows are reduced in three registered parts of at most 16 transitions
  and combined a word later. Margin hits are registered before their count,
  the word-domain clear has its own register, and the fine trim registers
  its rounded step between the multiply and the add, with the next detector
  window started as before. The flow maps adders to gates (ADDER_MAP_FILE
  empty), and the code outputs are bounded by one word period. The logic
  bench decides the same as before (logic datasheet, section 8). The routed
  logic of commit 794b413 meets both clocks at both corners, with 0.25 ns of
  setup slack at the slow corner and 0.12 ns of hold slack at the fast one.

Source
  flow/run.sh through the flow bench (`signoff sim signoff/datcor.toml flow`)
  and the flow's stage reports (4_cts_final.rpt, 5_global_route.rpt) at the
  commits named above. The 2.84 and 3.54 ns come from an earlier flow run on
  the logic before its first pipelining, given in the kit notes (OpenROAD
  flow on sky130hd).
