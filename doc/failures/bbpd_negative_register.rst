=================================================
Negative-edge vote register glitched when widened
=================================================

Symptom
  With the votes registered by negative-edge TSPC flops whose output stage
  was doubled for speed, upq pulsed on every falling clk, and up carried
  pulses that rose 187 ps and fell 304 ps after the edge at ss and -40 C.

Cause
  The output of a negative-edge TSPC flop is pulled up through the ck and y
  pfets in series as soon as ck falls, before y has risen. Output pfets as
  wide as the y stack win that race.

Fix
  The vote registers are positive-edge TSPC flops, with the y stack three
  times the output stack as in the other flops, clocked by a local inverter
  on clk.

Source
  Schematic figures from probe runs of the bbpd bench deck at ss and -40 C,
  outside CI.
