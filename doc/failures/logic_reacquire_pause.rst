==========================================
Second pause of the far end ended the link
==========================================

Symptom
  After a lock, a silent far end and payload again, a second pause of the
  far end during the re-acquisition set the sticky timeout flag and held the
  codes. In the logic bench a 30 us pause from the entry to phase, and an
  80 us pause from the entry to frequency, each ended with the flag set in
  phase and no lock after payload resumed.

Cause
  Every time-out was sticky, as on first training. Band and frequency count
  the free ring and never see a pause, but phase needs votes, so a pause that
  covered the phase state timed out there and nothing but a restart from the
  registers could bring the link back.

Fix
  During a re-acquisition, a phase time-out in which fewer than 256 votes
  arrived returns to wait with the loss shown. A phase time-out whose votes
  arrived but never balanced, and every band or frequency time-out, stay
  sticky, so a ring outside every band or a far end 2% off is still flagged
  at once. The fourth re-acquisition in a row that ends in a time-out sets
  the flag, so that a fault cannot loop unflagged. Both pauses now return to
  locked, 47.9 us and 55.4 us after payload resumes.

Source
  Model figures from the logic bench (benches/logic_bench.sh) on
  tests/cases/logic_nominal.json, cases second_pause_in_phase,
  second_pause_from_frequency, pauses_in_a_row, bands_lost_after_lock and
  far_end_off_after_lock. The first two and pauses_in_a_row failed at commit
  1241890, before the repair, and all five pass at b257b46. On copies of
  commit 3ca1c23 with one rule removed at a time, far_end_off_after_lock
  failed when every phase time-out of a re-acquisition returned to wait,
  pauses_in_a_row failed without the count of time-outs in a row, and
  bands_lost_after_lock failed when band and frequency time-outs of a
  re-acquisition returned to wait.
