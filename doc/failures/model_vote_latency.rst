====================================================
Detector latency differs between the two vote halves
====================================================

Symptom
  The model bench measured the detector's latency from the ck0 edge that
  takes the last sample of a vote, as the model groups its samples (d0, e0,
  d1 and e1 of one period and the next d0). A transition across an e0 sample
  reached the ring 918 ps after that edge at tt, and a transition across an
  e1 sample 2251 ps after it.

Cause
  The detector registers both halves on the same rising clock. The e0 half
  (d0 to d1 of one period) is complete before that clock, while the e1 half
  (d1 to the next d0) waits for the d0 taken on it, so it is registered one
  period later. The model applies one latency to the whole vote.

Fix
  At first the bench gave the model the mean of the two halves (1584 ps at
  tt), which acted 0.67 ns late for the e0 half and as early for the e1
  half. The bench now writes both latencies into the parameter file
  (latency_e0_s and latency_e1_s, both required, and no latency_s), and the
  model applies each half's votes after its own latency. It then pairs the
  e1 half of one period with the e0 half of the next, as the detector does.

Source
  Schematic figures from the detector deck of the model bench
  (benches/model/bbpd.spice) at tt, outside CI. The fix was run in the
  model bench at tt at commit 6474ffa (lane model, section 4.1), which
  measured 902 ps for the e0 half and 2235 ps for the e1 half.
