===========================================
Phase detector votes lost with late samples
===========================================

Symptom
  With d1 arriving 280 ps after ck180, the slow sampler edge at ss, the
  detector lost 6 of 17 dn votes at ss, and at ss and -40 C it lost votes
  already at 150 ps. In an early version of the bbpd bench (10 mV at the
  samplers, their clocks 55 ps behind the detector's, outputs judged at that
  detector's own latency), it lost 5 of 18 votes at ss at both -40 and
  105 C, with samples arriving 342 and 355 ps after their phases.

Cause
  e0 and d1 entered the vote gates without a flop, and the votes were
  registered on the next rising clk. d1 changes a sampler's clock to q after
  ck180, so the XOR, the NOR and the register's setup had half a period less
  that delay, about 330 ps at ss, and needed more. The register had been
  moved to the rising clk from the falling one because, formed straight from
  the samples, the votes settled about 600 ps after the rising clk at ss
  (24 to 28 wrong outputs in bbpd_truth).

Fix
  Every sample is first taken by a flop half a period or more after its own
  clock phase: d0 and e1 on the falling clk, d1 and e0 on the rising clk.
  The five bits of a cycle are then aligned on the rising clk, the votes
  have a whole half period to form, and they are registered at the falling
  clk by positive-edge flops on a local inverted clk. By design a sample may
  arrive up to about half a period, less a flop's setup, after its own
  phase. Formed from flops that switch just after the rising clk, the votes
  settle within 580 ps of it at ss and -40 C, and the registers take them
  about 700 ps after it. The output gates became a NAND3 and an inverter,
  because the NOR3 with three pfets in series took 190 ps at ss and -40 C.
  Latency from the ck0 edge that opens the cycle of the vote's last sample
  is 1.65 to 1.74 periods.

  The table gives the bbpd bench at each corner's process and supply and
  at both ends of the temperature range, with 25 mV at the samplers and
  their clocks 90 ps behind the detector's. Clock to q is the slowest of
  the bench's samplers, and arrival is the latest sample at the detector
  after its own clock phase.

  =======  ====  =====  ====  =====  =======  ==========  =======  ======
  Process  Temp  Wrong  Lost  Votes  Latency  Clock to q  Arrival  Supply
  \        (C)                       (ps)     (ps)        (ps)     (uA)
  =======  ====  =====  ====  =====  =======  ==========  =======  ======
  tt       -40   0      0     18     2246     205         295      138
  tt       105   0      0     18     2248     215         304      153
  ss       -40   0      0     18     2319     249         337      129
  ss       105   0      0     18     2310     265         354      142
  ff       -40   0      0     18     2207     167         258      148
  ff       105   0      0     18     2209     175         265      165
  =======  ====  =====  ====  =====  =======  ==========  =======  ======

  A sampler resolves 10 mV at most 29 ps later than 25 mV, so every sample
  arrives at least 58 ps after the clock to q of a sampler at 10 mV. In an
  earlier version of the bench, with 15 mV and the samplers' clocks 200 ps
  behind (arrival 458 and 476 ps), no vote was lost or wrong at ss at either
  temperature.

Source
  Schematic figures from the bbpd bench run by signoff sim at tt, ss and ff,
  each at -40 and 105 C, outside a CI run. The first symptom is from a
  late-d1 variant of bbpd_truth at ss that is not kept. bbpd_truth itself
  (benches/sizing) gives no wrong output in 69 cycles at tt and ss with the
  retimed detector.
