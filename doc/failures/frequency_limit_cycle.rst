=======================================
Frequency state caught in a limit cycle
=======================================

Symptom
  One of the model's 34 lock runs timed out in the frequency state, at ss
  and -40 C (target midway between bands 21 and 22) and then at the locked
  ff corner (between bands 17 and 18). Fine moved between 113 and 116, or
  112 and 115, on every 1024-cycle window until the 70 us time-out, and the
  worst lock time read 121 us against 100 us.

Cause
  Each window moved fine by the count error times FINE_STEP (1.30 codes a
  count), rounded. A window count carries up to one count of quantization,
  so two fine codes 1.5 steps either side of the answer both read an error
  of two counts, and the three-code correction only carried fine across the
  answer. The ff case appeared once the ring table was read from settled
  ring runs, which moved the lock runs' targets by up to 0.1%.

Fix
  Each reversal of the error's sign halves the step, down to an eighth, and
  every step still moves fine by at least one code. The step is reset when
  the fine search hands over to the windows.

Source
  Model lock runs (datcor_model --mode lock) on the parameter files of the
  model bench at ff and at ss with -40 C, on the schematic, outside CI, with
  one run traced at a time. After the fix the same files gave 0 failures of
  34 and worst lock times of 55.9, 55.9, 67.0 and 67.0 us at tt, ss, ff and
  ss with -40 C. The logic bench, the reset test and the logic tests passed.
