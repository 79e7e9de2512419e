================================================
Far end at 6000 ppm no longer sets lock unstable
================================================

Symptom
  The logic bench's case lock_unstable_far_end (far end 6000 ppm fast)
  passed on the sequencer's recovery rules alone, with lock unstable set
  after four exits from locked at 287 us. Once the pipelined word domain
  and fine trim were merged (commit 1d24574 and after), the same case left
  locked twice and then stopped in the sticky phase time-out, so lock
  unstable never rose. The same run at 4000, 5000 and 5500 ppm set the flag
  after four exits, and at 6500 ppm the flag rose once but not again after
  its clear.

Cause
  6000 ppm sits at the edge of the lock range, where integ spans about
  +-0.6%. The registered clear and checker move the phase state's 64-word
  windows one word later, and at that edge the votes of a re-acquisition
  then fail to balance within the phase time-out. A phase time-out whose
  votes never balanced is a fault and stays sticky, as the architecture
  asks, so the link is flagged by the time-out instead of by lock unstable.

Fix
  None in the logic, because both ends are flagged and neither loops
  unflagged. The case stays in the bench at 6000 ppm as a listed miss,
  printed and counted apart (listed_misses), and stands in signoff/pending
  as logic_lock_unstable_6000ppm. A second case, lock_unstable_5500ppm,
  holds the flag after four exits, and the rule table's lock_unstable patch
  fails it.

  Once the model took each sampler's rising and falling thresholds, the
  nominal table of the logic bench changed with it, and the case at
  6000 ppm sets lock unstable after four exits again (at 287 us, logic
  bench of the merge commit that brought the samplers' thresholds). It is
  no longer a listed miss, so the bench fails if it stops again. The case
  sits at the edge of the lock range, and a change of the nominal table can
  move it either way.

Source
  build/logic_bench/logic_bench --only lock_unstable_far_end on the merged
  logic, with the far end at 4000 to 8000 ppm in a temporary variant of the
  case that was not kept, and the logic bench of the CI run of commit 4023e7b (53 cases,
  0 failures, 1 listed miss). Model only.
