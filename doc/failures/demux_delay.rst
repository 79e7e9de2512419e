=======================================
Demultiplexer delay cell too long at ss
=======================================

Symptom
  An early demultiplexer with a delay of L 0.35 um inverters after the
  retiming flip-flop lost 3 of 48 bits on the ck270 stream at ss.

Cause
  The delay pushed the data change into the split stage's setup window.

Fix
  The delay is two minimum inverters, and the div2 and div4 buffers inside the
  demultiplexer were upsized.

Source
  Schematic figures from demux_function at ss (benches/sizing).
