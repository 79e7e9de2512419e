=====================================================
Logic bench stopped on a ring table without its steps
=====================================================

Symptom
  In the whole CI run of commit d89b13b the logic bench stopped with
  "missing key ring.band_steps" on tests/cases/logic_nominal.json, so the
  rows logic_failures, logic_cases and logic_timeout had no value and the
  lane's configuration ended in SIGNOFF FAIL.

Cause
  The model's parameter reader was made to require ring.band_steps (an
  empty list reads the table as one segment), and the model's nominal file
  was regenerated with the key, but the logic bench's nominal file has its
  own generator, tb/logic_nominal.py, which was not changed. The logic
  bench was not run after the reader changed.

Fix
  tb/logic_nominal.py writes "band_steps": [] and the file was regenerated.
  The logic bench (0 failures, 26 cases, 1 time-out flagged) and the logic
  tests passed by hand, and the whole CI run of commit f3bcf86 passed.

Source
  CI runs of d89b13b and f3bcf86 in a fresh clone, logic bench log of the
  first in build/signoff/datcor/spec/logic_bench/tt.
