==========================================
Transistor lane too slow to simulate in CI
==========================================

Symptom
  The first whole lane at tt took 26 CPU minutes for its ring tables, check
  run and 219-bit run, against a budget of 10. Expanding the netlist alone
  took 95 s of each lane run, and a timestep cost 74 ms.

  After the redraw given below, the lane bench at tt still took 40 CPU
  minutes, because it repeats the model bench's block runs (26 CPU minutes,
  22 of them in the ring table) before its own runs.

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

  The lane bench now runs its block runs in the model bench's pool of
  DATCOR_JOBS workers, and the ring check beside the check run. The check
  run holds 44 bits instead of 54, which leaves 35 bits for its eye after
  the first 10 (the eye needs 32) and 17 ck0 periods after its 10 ns of
  settling (the frequency needs 10).
  The following table gives the lane bench at tt on two jobs.

  =================== ============ ============ ==========================
  Stage               CPU (s)      Wall (s)     Note
  =================== ============ ============ ==========================
  Block runs          1561         about 830    ring table 1311 s of it
  Model eye           1            1
  Ring check          25           26           beside the check run
  Check run, 44 bits  191          192          48 s of it loads the deck
  Lane run, 219 bits  636          636          48 s of it loads the deck
  Total               2415         1658
  =================== ============ ============ ==========================

  At ss on three jobs the lane bench took 34.9 CPU minutes (ring table
  17.5) and 20.8 minutes of wall time, 7.3 of them for the block runs.

  Loading the lane deck and solving its operating point took 48 CPU
  seconds, measured with a stop time of 10 ps. The check run and the lane
  run still load the deck each, because the lane run starts the ring from
  the state that the check run found through the deck's .ic line, and no
  way to change that line in a loaded circuit was found. The budget needs
  ring runs about four times cheaper, in the model bench and here.

Source
  Schematic figures from lane bench runs and ngspice expansion timings at tt,
  outside CI. The pooled lane bench at tt is commit dfc7bd2 (signoff sim,
  bench lane, /work/runs/model/lane_tt, on a machine shared with other
  jobs), the one at ss is /work/runs/model/lane_ss, and the load time
  comes from the tt check deck with a 10 ps stop.
