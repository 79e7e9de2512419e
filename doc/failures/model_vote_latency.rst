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
  The bench gives the model the mean of the two halves (1584 ps at tt) and
  prints both. A model that keeps the halves apart would follow the
  transistor detector more closely.

Source
  Schematic figures from the detector deck of the model bench
  (benches/model/bbpd.spice) at tt, outside CI.
