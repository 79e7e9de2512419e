======================================
Word-domain paths too long for 200 MHz
======================================

Symptom
  A first synthesis of the logic to sky130_fd_sc_hd, timed in OpenSTA at
  ss_100C_1v60 with ideal clocks and no wires, left the word domain 5.3 ns
  short of its 5 ns period and the reference domain 2.7 ns short.

Cause
  The PRBS generator and checker built one network for all three orders with
  the order as a variable index, the window and integral sums were 11 to 14
  bits wide at the word rate, and the phase state's sums and the fine step's
  multiply each sat in one reference cycle with the decision after them.

Fix
  Each order has its own fixed network and only the results are selected. The
  checker judges the part of each run window that lies in the history a word
  early. Window sums and the integral fraction pass their carries on a word
  later. The phase state judges its sums a cycle after taking them, and the
  fine step is multiplied a cycle before it is applied. The same run then
  showed about 1.2 ns short in the word domain, on the checker's run windows,
  plus the unbuffered fanout of the word domain's clear and reset, which the
  flow buffers, and the reference domain met with 2 ns to spare. Both
  figures came from synthesis alone and were wrong. The stock flow maps
  adders to the platform's adder cells and adds the clock tree and the 5%
  derate, and it left both domains short (logic flow timing failure note).

Source
  Yosys synthesis with dfflibmap and abc to ss_100C_1v60, and OpenSTA
  report_checks with reset pins excluded. These are rough figures, not the
  flow's.
