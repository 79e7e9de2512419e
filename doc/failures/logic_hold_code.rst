===========================================
Band search held fine at another hold code
===========================================

Symptom
  The logic reset FINE_HOLD and the sequencer's fine to 96, and the model,
  the logic bench and both nominal tables placed their bands at fine 96,
  while the ring bench searched its bands and met the ring rows with fine at
  100. The band search in the logic therefore compared the ring at codes
  that no ring row had checked.

Cause
  The hold code was written as a literal in each place, in the sequencer,
  the register block, the model command, the logic bench and both table
  generators, and the ring bench's later choice of 100 reached none of them.

Fix
  datcor_logic defines the hold code once, as 100, and passes it to the
  sequencer and the register block, which have no default of their own. The
  model takes it from one constant, a model test reads fine and FINE_HOLD
  after reset against that constant, and the nominal tables were generated
  again around it. The logic bench still passes its 26 cases, and the model
  on the nominal file locks in 55.9 us with fine at 122.

Source
  Ring bench source (FINE_HOLD), the logic bench (benches/logic_bench.sh)
  and `make model-nominal` on the regenerated nominal tables, model figures.
