===========================================
Monitor search moving back and forth at ss
===========================================

Symptom
  The monitor bench at ss stopped with "code 48: no threshold within 8
  runs" after the preamp's first stage was raised. Its records show every
  staircase of code 48 meeting the last at 0.055728 V: the top test of one
  staircase decided low there and the first test of the next decided high,
  with outputs 6 uV apart.

Cause
  After a staircase with every test low the next window started at the
  last one's top, and after one with every test high it ended at the last
  one's bottom. A switch within microvolts of that shared edge was never
  inside a window, so the windows doubled on either side of it until the
  run limit.

Fix
  The next window overlaps the last one by a quarter of its width, so the
  edge lies inside it and shows as a switch. A self-test case in
  benches/monitor_runs.py fails on the old windows. The monitor bench at
  ss then met its rows (230 and 247 mV, 0 nonmonotonic steps), by
  signoff sim on the schematic at commit 2d0aa54 and in the CI run of
  commit c1a82ff.
