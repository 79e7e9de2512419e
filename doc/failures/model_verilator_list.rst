=============================================
Model build broke after a change of the logic
=============================================

Symptom
  After a change of the RTL the model's build stopped at the link with an
  undefined reference to the Verilated model's eval function, and a second
  configure did not help.

Cause
  verilate() reads the list of generated C++ files when CMake runs, and runs
  Verilator at that time only when its arguments change. Verilator split the
  new netlist into one more file, which the stale list left out of the
  library.

Fix
  Every RTL file is a configure dependency of the model, and CMake drops the
  saved Verilator arguments when an RTL file is newer than the saved file
  list, so Verilator runs again while CMake runs and the list is current.

Source
  Build of the model (model/CMakeLists.txt) during the logic's development.
