============================================
Detector latency run took votes in any order
============================================

Symptom
  With the detector's outputs swapped (tests/faults/bbpd_outputs_swapped.patch),
  the model bench's latency run still handed the model a latency. Read
  through the earlier latency reader, the wave of that detector gives dn,
  up, dn, up, which passed, and latencies of 902 ps for the e0 half and
  2235 ps for the e1 half (mean 1569 ps, the value written for the model).

Cause
  The reader required two up and two dn votes that alternate, and took
  whichever came first as the first vote. The four sample streams fix which
  vote must be up and which dn, but the reader never compared them.

Fix
  The expected votes are derived from the streams with the model's own
  half-vote rule (e1 up at ck0 edge 4, e1 dn at 8, e0 up at 11, e0 dn at
  13), and the reader stops the bench with a BenchError when the
  detector's votes differ from them in number or order. The model bench at
  tt with the patch applied now stops at the latency run with "the detector
  voted dn, up, dn, up where its samples call for up, dn, up, dn". The
  self-test of the bench holds the swapped order, a missing and an extra
  vote, a missing clock and a wave without v(dn).

Source
  Design review, finding V7. The earlier reader was applied to the detector
  wave of the patched run below, outside signoff. The patched run was
  `signoff sim signoff/datcor.toml model --corner tt` with DATCOR_JOBS=2 on
  a copy of commit 6474ffa with the patch applied.
