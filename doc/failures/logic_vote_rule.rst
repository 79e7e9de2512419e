=============================================
Integral path settled off with per-edge votes
=============================================

Symptom
  With one vote for each edge sample (16 a word), the nominal lock settled
  with integ at 26 where the codes called for about 31, and with the far end
  1950 ppm fast integ moved 3 codes instead of about 10.

Cause
  The ring's detector votes once per ck0 period and gives no vote when its two
  edges disagree. The integral path balanced the per-edge votes at another
  phase than the detector's own balance, so the proportional path kept an
  average push of about 0.1% and integ settled that far off.

Fix
  The logic votes once per ck0 period with the detector's rule (8 votes a
  word). integ at lock is now 30 or 31 at the nominal codes, and 37 and 24 at
  plus and minus 1950 ppm.

Source
  Model figures from the logic bench (benches/logic_bench.sh, cases
  lock_band and residual_edge) on tests/cases/logic_nominal.json.
