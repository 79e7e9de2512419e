============================================
Band search judged a window it did not start
============================================

Symptom
  With band entered on the cycle in which the running 1024-cycle window of
  locked ended, the band search ended on band 15 where the link had locked on
  band 23. Entries one cycle earlier or later found band 23.

Cause
  The frequency detector reports done in the cycle in which band raises its
  own start. Band took that done as the end of its first 128-cycle window and
  judged the old count of about 1024, so it cleared band bit 4. Entries from
  locked, from wait and after a restart can all meet the end of a window, and
  at the slow corner (band 29) the wrong band ends in the frequency time-out.

Fix
  The sequencer ignores a done that arrives while its own start is high, so
  every window that band or frequency judges was started by that state.

Source
  Model figures from the logic bench (benches/logic_bench.sh) on
  tests/cases/logic_nominal.json, case band_entry_on_window_end, which places
  band's entry by a restart from locked on each cycle from 3 before to 3
  after the end of the running window. It failed at entry +0 at commit
  1241890, before the repair, and passes at b257b46.
