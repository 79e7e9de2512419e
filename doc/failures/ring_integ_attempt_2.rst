======================================
Integ step, attempt 2: fixed 163 units
======================================

Row ring_integ_lsb (integ step at the lock codes, at most 0.02%). The diode
was a fixed 163 units. The ring bench read 0.0202% at tt (band 15, fine 127)
and 0.0130% at ss (band 30, fine 110), where the reach fell to 0.41% against
0.6%. Both bounds missed at one corner or the other. Analysis and the other
attempts are in the integ step and reach failure note.
