==========================================
Demultiplexer words out of the bit order
==========================================

Symptom
  The lane's comparison of D1 against D0 kept a relative shift of one at every
  corner, so within each word D1's bit came before D0's (design review,
  finding L7).

Cause
  D1 was retimed on ck180, the clock of its own sampler. Its sampler output
  was not yet valid at that edge, so each D1 bit entered the shift register
  one period after the D0 bit it follows.

  Retiming every stream half a period after its sampler moves the problem to
  the word register. With the shift register on the retiming clock and the
  word register on div4, the retimed streams change 63 ps (D1), 396 ps (E1),
  747 ps (D0) and 1080 ps (E0) after ck0 at tt, and div4 reaches the word
  register 335 ps after ck0. The word boundary then falls between D1 and E1,
  and E1's word starts one period ahead of E0's.

Fix
  Each stream is retimed half a period after its sampler, and the shift
  register runs on the retiming clock inverted and delayed, so that the taps
  of all five streams change between the E1 and the D0 change and every word
  starts at a D0 bit. D1 in the lane is retimed on ck0.

Source
  Schematic figures from the demultiplexer timing runs at tt in the sizing
  work, outside CI (retimed stream and word clock against ck0, divider and
  five demultiplexers with toggling data).
