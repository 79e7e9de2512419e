=========================================
Eye width read short on a window of 32 UI
=========================================

Symptom
  The lane bench's check run, which times the eye for the ring's start phase,
  read a summer eye 0.28 UI wide where the waveform showed about 0.85 UI. The
  start phase taken from it was about 0.25 UI off centre.

Cause
  The eye measurement accepts a phase bin only when at least 32 slots with
  ones and zeros fall in the window. A window of 21 ns holds 31 to 32 slots,
  so some bins were dropped and the open run around the best bin was cut.

Fix
  The check run now sends 54 bits and measures the eye from bit 10, so every
  phase bin sees more than 40 slots.

Source
  Schematic figures from the lane bench's check run at tt, outside CI.
