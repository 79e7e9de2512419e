=================================================
Ring frequency follows temperature at fixed codes
=================================================

Symptom
  With the bias block and the ring at tt, band 16, fine 36 and integ 32, the
  ring ran at 637 MHz at -40 C, 750 MHz at 27 C and 844 MHz at 105 C, about
  +0.19% per kelvin. Once locked, fine and integ can follow only a few kelvin
  of that before the lock is lost.

Cause
  The starving current is a copy of the bias block's output, whose current
  rises with temperature (a 10 um mirror carried 48.4, 55.3 and 62.9 uA at
  the same three temperatures), and the current-starved ring's frequency
  follows its current.

Fix
  Not made yet. The ring needs a temperature-compensated starving current,
  and the ring bench a drift case at fixed codes over -40 to 105 C. The case
  stays on the pending list.

Source
  Schematic figures from a ring run with the bias block and clock buffer at tt
  and three temperatures, and an operating point of the bias block, both
  outside CI.
