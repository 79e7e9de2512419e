==================================
Out-of-reach records given as text
==================================

Symptom
  The CI run of commit 984cb34 printed an error on ring_integ_lsb: "there is
  no file doc/failures/ring_integ_weight.rst, attempt 1: ...". The row's
  out_of_reach held three sentences that each began with the failure note's
  path.

Cause
  signoff reads each out_of_reach entry as the path of one record kept in
  doc/, and `signoff validate` does not check that the files exist.

Fix
  Each attempt now has its own record, doc/failures/ring_integ_attempt_1.rst
  to _3.rst, and the row names the three files (commit 0cc9e3b). No whole
  run has read the mended row yet.
