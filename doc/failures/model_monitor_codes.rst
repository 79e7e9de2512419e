=========================================
Monitor search lost across a 16-code gap
=========================================

Symptom
  With the model's monitor thresholds cut to codes 0, 16, 32, 48 and 63 in
  one sweep, the lane at ss stopped with "code 48: no threshold within 8
  runs".

Cause
  The threshold search guesses each code's window from its nearest
  neighbours, which suits codes one step apart. Across 16 codes the window
  was too wide for its eight tries.

Fix
  Each of the five codes is searched from scratch in its own session, with
  the full 64-code sweep as a fallback, and the 64 thresholds are read along
  the ladder between them. Codes 48 and 63 at ss then gave 126.6 and
  238.0 mV in about 100 CPU seconds each.

  The model bench later moved to a quicker search that starts from the
  ideal ladder (monitor bench runtime failure note). It finds each of the
  five codes within 2 mV of the search above, and the full sweep stays as
  the fallback.

Source
  Schematic figures from the model bench's monitor stage at ss (commit
  2ff2e10) and a run of benches/monitor_runs.py outside signoff.
