=============================================
Integ step, attempt 3: diode switched by band
=============================================

Row ring_integ_lsb (integ step at the lock codes, at most 0.02%). The diode
is switched by band3 and band4: 199 units below band 8, 166 up to band 15,
141 up to band 23 and 108 above. Both bounds hold at tt and ss. At ff the
lock sits at band 2 and the step is 0.02087% in the CI runs of commits
c1a82ff and 984cb34, so the row stays unmet there. This design stands.
Analysis and the other attempts are in the integ step and reach failure
note.
