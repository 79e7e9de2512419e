=====================================
Band range too narrow for the corners
=====================================

Symptom
  With the compensated bias, band 0 and fine 0 still ran at 744 MHz at ff,
  1.89 V and 105 C, above the 698 MHz that the span must reach, and the step
  from band 0 to band 1 was 3.50% at ss, 1.71 V and -40 C, on the 3.5% limit.

Cause
  At the same codes the ring runs about twice as fast at ff and 105 C as at
  ss and -40 C, so the band range must span more than 2.4 times. At ff and
  105 C the lowest band follows its current only as about its 0.4th power,
  so a smaller current moves it little.

Fix
  The band base went from 18 to 19 units, which brought the step at ss and
  -40 C to 3.34%, and the Vbe/R copy in the bias block was cut from 47 to
  37 uA. Band 0 and fine 0 then ran at 688 MHz at ff and 105 C, and band 31
  and fine 255 at 852 MHz at ss and -40 C.

Source
  Schematic figures from ring_runs sessions at ff and 105 C and at ss and
  -40 C (build/clock/t), outside CI.
