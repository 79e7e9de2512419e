==========================================
Transistor lane too slow to simulate in CI
==========================================

Symptom
  The first whole lane at tt took 26 CPU minutes for its ring tables, check
  run and 219-bit run, against a budget of 10. Expanding the netlist alone
  took 95 s of each lane run, and a timestep cost 74 ms.

Cause
  Each SKY130 transistor instance builds its own set of binned models, so
  ngspice's expansion time grows with the square of the instance count (250,
  500 and 1000 plain nfets took 3.2, 9.4 and 29.8 s). The lane held 1865 kit
  devices, 980 of them in the five demultiplexers and 262 in the phase
  detector, built from static master-slave flip-flops, and 112 in the
  monitor's unit resistor ladder. The lane decks also capped the step at 5 ps.

Fix
  The demultiplexers, phase detector and divider were redrawn with fewer
  devices, and the monitor ladder keeps only the resistors between taps that
  the selection reads (14 instead of 112, with the same tap voltages at tt
  within 0.01 mV). The lane decks let the step control run with a 10 ps print
  step and no 5 ps cap.

Source
  Schematic figures from lane bench runs and ngspice expansion timings at tt,
  outside CI.
