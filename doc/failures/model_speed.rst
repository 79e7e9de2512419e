====================================
Lane model at the edge of its budget
====================================

Symptom
  On a grid of 1/32 UI the first lane model ran 2.0e5 bits a CPU second with
  held codes, PRBS7, +300 ppm and 0.3 UIpp of sinusoidal jitter, exactly the
  2e5 that the model must reach, with no room for the logic or a loaded host.
  On 1/16 UI it ran 3.9e5.

Cause
  A profile gave a third of the time to the library tanh of the preamp at
  every grid step and another third to the summer's linear path, whose
  response table ran over the whole six UI of the linear and summer waves
  although it settles within about one.

Fix
  tanh is taken from cubic Hermite segments of 1/256 (within 1e-11 of the
  library), and the preamp and linear-path tables are held less their final
  values with the settled tails left out. The same run then gave 5.6e5 bits a
  CPU second on 1/16 UI and 3.3e5 on 1/32 UI, with the same votes and errors
  bit for bit. The model keeps 1/16 UI.

Source
  Model runs with held codes on the nominal parameter file (outside CI).
