==============================================
Demultiplexer word register short of setup
==============================================

Symptom
  With L 0.5 um inverters in the shift-clock delay and a minimum word clock
  buffer, the demux bench gave an E1 setup slack of 146 ps at tt against a
  word register setup time of 172 ps, a margin of -26 ps. With L 0.4 um the
  setup margin at ss was -24 ps (slack 209 ps, setup time 234 ps). With
  L 0.3 um the D0 taps changed 2 ps after the word clock at tt, and with
  L 0.15 um they changed 78 ps before it, which moves the D0 word by one
  period.

Cause
  The word register takes the taps of five streams that change a quarter
  period apart, so its setup and hold window and the spread of the delay over
  the corners must fit in 333 ps. The first register needed 170 ps of that
  window at ss, because the input gate's nfet closes with the early clock
  complement and the minimum tap inverters charge the master slowly. The
  delay of the long inverters moves by about 80 ps for 0.1 um of length at
  tt.

Fix
  The word clock buffers are 1.26/2.52 um and 2.52/5.04 um, the tap
  inverters 0.84/1.68 um and the master input gate twice the minimum, which
  brings the register's setup and hold window at ss from 170 ps to 112 ps. The
  shift-clock delay uses L 0.35 um inverters. The setup and hold margins are
  136 ps and 90 ps at tt, 75 ps and 108 ps at ss, and 180 ps and 74 ps at ff.

Source
  Schematic figures from the demux bench (benches/demux.py) at tt, ss and ff,
  run outside signoff on each draft named above.
