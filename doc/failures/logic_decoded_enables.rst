==========================================
Enables decoded from the sequencer's state
==========================================

Symptom
  The synthesised logic drove pd_en, lock, word_run and integ_en through
  gates from the 3-bit state. word_run and integ_en cross into the word
  domain, and lock reaches rx_valid through a synchroniser.

Cause
  The enables were decoded from the state and the timeout flag in a
  combinational block. On the way from phase (011) to check (100) or locked
  (101) the state bits settle at different times, so word_run can glitch low
  and clear the word domain for a word, and a passing 101 can pulse lock and
  rx_valid. No simulation of the model shows it, because the Verilated logic
  has no gate delays.

Fix
  Every enable is a flop registered from the next state, and a time-out in
  phase or check clears pd_en and integ_en in the same cycle. The enables
  change in the same cycle as the state, and the logic bench's 26 earlier
  cases print the same lines before and after. The logic tests synthesise the
  logic and fail unless pd_en, lock and rx_valid and the first synchroniser
  stage's inputs from word_run and integ_en are driven straight from flops.

Source
  tb/check_enable_flops.py in tb/test_logic.sh. On a copy of the rtl folder
  of commit 61c38a4 the check reported pd_en, lock, word_run and integ_en
  driven by $_ANDNOT_, $_AND_, $_ORNOT_ and $_ANDNOT_ cells and exited 1, and
  it passes at 1fa0dff.
