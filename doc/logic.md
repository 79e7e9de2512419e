# DATCOR logic datasheet

## 1. Design

datcor_logic trains and watches the receiver's ring and delivers its 16-bit words. It runs on two clocks. The word domain runs on word_clk, the ring's ck0 divided by 8, and is timed at 200 MHz. It takes the demux bytes on both edges of word_clk (the last 2:1 step), votes early or late on every ck0 period, integrates the votes into integ, checks PRBS7, PRBS15 or PRBS31, counts monitor disagreements for the margin scan and keeps a free-running word count. The reference domain runs on the 93.75 MHz ref_clk. It holds the frequency detector, the sequencer with its time-outs, the margin-scan engine and the registers, and it drives band, fine, pd_en and mon_code.

The byte taken on the falling edge of word_clk is the earlier half of the word, because the demux changes a quarter period after each word_clk edge. Within a byte, rx_data[2i] is D0 and rx_data[2i+1] is D1 of ck0 period i, and rx_edge follows the same order with E0 and E1, so bit 0 of rx_word is the earliest bit. rx_mon[i] lines up with D0 of period i.

The logic votes once per ck0 period with the rule of the ring's own detector. A period is late when E0 differs from D0 or E1 from D1, and early when E0 differs from D1 or E1 from the next D0. It votes up when it is late and not early, and down the other way round. integ and a 6-bit fraction form one accumulator of the net votes, so 64 net votes move integ by one code. From the start of the band search until the phase state the word domain is held cleared, with integ at 32, so nothing decided at a wrong ring frequency survives.

The frequency detector counts word_clk cycles in windows of 128, 256 or 1024 reference cycles, which start 16 cycles after a code change. The word count crosses as Gray code, and the count of a window is the difference of two samples. At the nominal rate a window of N cycles counts N.

The self-synchronising checker predicts each bit from the received bits through the order's recurrence (x^7+x^6+1, x^15+x^14+1 or x^31+x^28+1). A run of identical bits longer than the order also counts as an error, because a silent or stuck link would otherwise predict itself. One flipped bit therefore counts three errors, at the bit and at its two taps. The generator of the same orders can replace the received data on rx_word (CONTROL bit 3) as a test pattern for the next stage.

## 2. Ports

The table lists the ports of datcor_logic.

| Port | Dir | Width | Clock | Function |
|---|---|---|---|---|
| ref_clk | in | 1 | | 93.75 MHz reference |
| rst_n | in | 1 | | reset, asserted asynchronously, released through two flops in each domain |
| word_clk | in | 1 | | ring ck0 divided by 8 |
| rx_data, rx_edge | in | 8, 8 | word_clk, both edges | D0/D1 and E0/E1 bits of four ck0 periods |
| rx_mon | in | 4 | word_clk, both edges | monitor bits, lined up with D0 |
| band, fine | out | 5, 8 | ref_clk | ring codes |
| pd_en | out | 1 | ref_clk | phase detector enable |
| integ | out | 6 | word_clk | integral code |
| mon_code | out | 6 | ref_clk | monitor threshold code |
| rx_word | out | 16 | word_clk | received word, bit 0 earliest |
| rx_valid | out | 1 | word_clk | high while locked |
| lock | out | 1 | ref_clk | locked state |
| timeout | out | 1 | ref_clk | sticky time-out flag |
| reg_addr, reg_wdata, reg_write | in | 4, 8, 1 | ref_clk | register port, write on the rising edge |
| reg_rdata | out | 8 | ref_clk | register at reg_addr, registered on the rising edge |

pd_en, lock and rx_valid are driven straight from flops, so they cannot glitch while the sequencer changes state.

## 3. Sequencer

The sequencer starts after reset and after a restart from CONTROL. The table gives its states, with the code read in STATUS. Times are in reference cycles and microseconds at 93.75 MHz.

| Code | State | Action | Leaves | Time-out |
|---|---|---|---|---|
| 0 | start | band 16, fine at FINE_HOLD, word domain cleared, pd_en low | after 94 cycles (1 us) to band | |
| 1 | band | band 16 and fine at FINE_HOLD on entry, then a binary search of band from bit 4 with 128-cycle windows, keeping a bit only while the count is below 128 | after bit 0 to frequency | 1875 (20 us) |
| 2 | frequency | binary search of fine from bit 7 with 256-cycle windows, keeping a bit while the count is below 256, then 1024-cycle windows that each move fine by the count error times FINE_STEP, rounded, and by at least one code, halving that step at each reversal of the error's sign (down to an eighth) | on a 1024-cycle window within 1 count, to phase | 6563 (70 us) |
| 3 | phase | pd_en high, word domain running, integ on. The first 64-word window is dropped, then windows are summed until they hold 256 votes | when the net votes are at most 1/8 of the votes, to check, or to locked on a re-acquisition. Otherwise the sums restart | 1875 (20 us), to wait on a re-acquisition that counted fewer than 256 votes |
| 4 | check | checker running | after 64 error-free words, to locked | 938 (10 us) |
| 5 | locked | 1024-cycle windows run on, integ is re-centred, checker errors count in ERRORS | to band (re-acquisition) on a window more than 4 counts off or integ at a rail for 16 words, and to wait on a 64-word window with fewer than 64 votes | |
| 6 | wait | pd_en low, integ held, votes still counted, STATUS shows the loss of signal. The first 64-word window is dropped | to band (re-acquisition) on a window with at least 64 votes | |

FINE_HOLD resets to 100, the fine code at which the ring bench places its bands, so the band search compares the same frequencies that the ring rows were met with.

A time-out sets the timeout flag and freezes the sequencer in its state with band and fine held, pd_en low and integ held, until a restart from CONTROL. A reference outside every band ends in the frequency time-out, with band and fine at 31 and 255 or at 0 and 0. A silent link ends in the phase time-out, and a far end that sends no PRBS ends in the check time-out.

While locked, integ is re-centred into fine. When the integ of a 64-word window is 48 or more, fine steps up one code and integ steps down by RECENTRE codes, and at 15 or less the other way round. The next two windows are then ignored, which covers the crossing of the step to the word domain. A re-acquisition from locked or wait reloads band 16 and FINE_HOLD on entry to band and returns from phase straight to locked, because the far end keeps sending payload that the checker would reject. Checker errors never drop lock.

A re-acquisition tells a pause of the far end from a fault. Band and frequency count the free ring against the reference, so a pause cannot cause their time-outs, and these are always flagged. A phase time-out in which fewer than 256 votes arrived is a pause. It returns to wait with the loss shown, and the link locks again once transitions come back. A phase time-out after 256 votes or more that never balanced is a fault and is flagged, as is the fourth re-acquisition in a row that ends in a time-out. A return to locked starts that count again.

A frequency detector window that ends in the cycle in which a state raises its own start was started by the state before, and the sequencer ignores it. Band and frequency therefore judge only windows that they started.

Every exit from locked to band, on a frequency error or a railed integ, is counted. The first exit opens a window of 65536 reference cycles (699 us), and the fourth exit inside it sets lock unstable (CONTROL bit 4). The flag stays set until it is cleared from CONTROL or the sequencer restarts. A re-acquisition after a ring step or a drift leaves locked once, while a far end beyond the lock range locks and leaves again and again. Exits to wait are not counted.

pd_en, integ_en, word_run, lock and the enable of the error count are flops, set from the next state in the same cycle as the state, because a state decoded on its way from 011 to 100 or 101 can glitch. The logic tests synthesise the logic with Yosys (tb/check_enable_flops.py in tb/test_logic.sh) and fail unless pd_en, lock, rx_valid and the first synchroniser stage's inputs from word_run and integ_en are driven straight from flop outputs. The check was run once on a copy of the rtl folder of commit 61c38a4, where the enables were decoded, with the command below. It reported pd_en, lock, word_run and integ_en driven by gates ($_ANDNOT_, $_AND_, $_ORNOT_ and $_ANDNOT_) and exited 1.

```
python3 tb/check_enable_flops.py netlist.json --top datcor_logic --sources rtl/*.sv \
  --port pd_en --port lock --port rx_valid \
  --feeds word_run:level_sync.d --feeds integ_en:level_sync.d
```

## 4. Registers

The register map holds 16 addresses of 8 bits. Unlisted bits read 0. A write to a read-only address other than those named is ignored. A write to CONTROL sets the order and pattern bits as well, so a restart or a clear of lock unstable is written together with the values they should keep. The table lists the registers.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | 0 | write 1 | restart the sequencer and clear timeout, loss, lock unstable and re-acquisition (reads 0) |
| | | 2:1 | 0 | read/write | PRBS order of checker and generator: 0 PRBS7, 1 PRBS15, 2 or 3 PRBS31 |
| | | 3 | 0 | read/write | rx_word carries the generator's pattern |
| | | 4 | 0 | read, write 1 to clear | lock unstable, set by the fourth exit from locked to band within 699 us (section 3) |
| 0x1 | STATUS | 2:0 | 0 | read | sequencer state (section 3) |
| | | 3 | 0 | read | lock |
| | | 4 | 0 | read | timeout |
| | | 5 | 0 | read, write 1 to clear | loss of signal, set on entering wait from locked or from phase |
| | | 6 | 0 | read | re-acquisition in progress or done since the last restart |
| | | 7 | 0 | read | margin scan busy |
| 0x2 | FINE_HOLD | 7:0 | 100 | read/write | fine code during start and band |
| 0x3 | FINE_STEP | 7:0 | 83 | read/write | fine codes per count of a 1024-cycle window, unsigned with 6 fraction bits (83 is 1.30) |
| 0x4 | RECENTRE | 3:0 | 4 | read/write | integ codes worth one fine code |
| 0x5 | ERRORS | 7:0 | 0 | read, write to clear | checker errors counted in check and locked, saturating at 255 |
| 0x6 | SCAN_CONTROL | 0 | 0 | write 1 | start a margin scan |
| | | 1 | 0 | read/write | count monitor ones instead of disagreements with D0 |
| | | 6 | 0 | read | scan done |
| | | 7 | 0 | read | scan busy |
| 0x7 | SCAN_LOW | 5:0 | 0 | read/write | first code of the scan |
| 0x8 | SCAN_HIGH | 5:0 | 63 | read/write | last code of the scan |
| 0x9 | SCAN_COUNT | 7:0 | 0 | read | count of the last code scanned, out of 256 samples, saturating at 255 |
| 0xA | SCAN_OPEN_LOW | 5:0, 7 | 0 | read | lowest code of the scan with a count of 0, with bit 7 set when there is none |
| 0xB | SCAN_OPEN_HIGH | 5:0, 7 | 0 | read | highest code of the scan with a count of 0, with bit 7 set when there is none |
| 0xC | BAND | 4:0 | 16 | read | band |
| 0xD | FINE | 7:0 | 100 | read | fine |
| 0xE | INTEG | 5:0 | 32 | read | integ at the end of the last 64-word window |
| 0xF | VOTES | 7:0 | 0 | read | votes of the last 64-word window divided by 4, saturating at 255 |

The margin scan steps mon_code from SCAN_LOW to SCAN_HIGH. At each code it waits 16 reference cycles for the DAC, skips 4 words and counts 32 words of 8 monitor samples. The codes with a count of 0 lie inside the eye, and SCAN_OPEN_LOW and SCAN_OPEN_HIGH give the first and last of them. mon_code rests at 32 after reset and at the last code of a scan afterwards. The PRBS order, the pattern bit, the scan mode and RECENTRE cross to the word domain as static settings, so they should be written before a restart or a scan and left alone while they are used.

## 5. Clock-domain crossings

The table lists every signal that crosses between the two clocks.

| Signal | From | To | Scheme |
|---|---|---|---|
| word count, 12 b | word_clk | ref_clk | Gray-code register and two-flop synchroniser, since it steps by one |
| votes, net votes, errors and integ of a 64-word window, 40 b | word_clk | ref_clk | frozen at the window's end, toggle request and acknowledge, each through two flops |
| margin count of one code, 9 b | word_clk | ref_clk | frozen, toggle request and acknowledge |
| checker clean for 64 words, integ railed | word_clk | ref_clk | two-flop synchroniser, levels |
| word domain run, integ enable, lock | ref_clk | word_clk | two-flop synchroniser, levels |
| PRBS order, pattern, scan mode, RECENTRE, 8 b | ref_clk | word_clk | two-flop synchroniser, static settings |
| re-centre up, re-centre down, scan request | ref_clk | word_clk | toggles, two-flop synchroniser and edge detection |
| rst_n | pad | both | asserted asynchronously, released through two flops in each domain |

A frozen count is held from its request toggle until the acknowledge returns, which takes a few cycles against a window of 32 or 64 words. The toggles and the held data are not cleared with the word domain, so a clear never leaves a request and its acknowledge out of step.

In the flow's constraints (section 8) every path between the two clocks is bounded by one word period, 5 ns, without clock latency, and has no hold check. This bound holds the Gray count to one step within the synchroniser's sampling window and keeps each synchroniser's first stage close to its source. rst_n is a false path to the reset synchronisers, and the recovery and removal checks of every register are timed from the synchronised resets. The word domain's clear is registered once more behind the run synchroniser, so it follows word_run one word later than the synchroniser alone.

## 6. Verification

The logic is checked by lint, by synthesis, by an Icarus reset test, by the enable check and by the logic bench, which runs the Verilated logic inside the bit-by-bit lane model with the nominal parameter file tests/cases/logic_nominal.json (written by tb/logic_nominal.py, set by hand and not measured). The table gives the figures of runs made on commit cf37ad6, whose RTL, benches and cases are those of this datasheet, each with the run that gave it.

| Check | Command | Result |
|---|---|---|
| Lint | `verilator --lint-only -Wall -Irtl rtl/*.sv --top-module datcor_logic` | no warning |
| Synthesis | `yosys -p "read_slang rtl/*.sv --top datcor_logic; synth -flatten -top datcor_logic"` | 4570 generic cells, of which 981 flops |
| Reset test, its known answers, the PRBS blocks and the enable check | `bash tb/test_logic.sh /tmp/rules2/s6/test` | all 31 checks pass. The clean reset run gives unknown_outputs 0 of 267948 output bits checked, a forced unknown is counted, and missing figures or a broken build fail the reset test. At each order the checker finds no error in the generator's pattern and 3 for one flipped bit, and in 12 silent words it finds 128 errors at PRBS7, 123 at PRBS15 and 114 at PRBS31 (the test accepts 100 to 192). The enable check's own cases pass, and pd_en, lock, rx_valid, word_run and integ_en are flop outputs. The logic bench refuses a garbled and a missing parameter file |
| Logic bench | `bash benches/logic_bench.sh`, as the unpatched copy of the rule-table run of section 7 | failures 0, cases 53, timeout_flagged 1, listed_misses 1 |
| Planted fault (early and late votes swapped) | `tb/rule_table.sh /tmp/rules2/try tests/rules/enables_decoded.patch tests/faults/logic_vote_sign.patch`, which runs the logic bench on a copy with tests/faults/logic_vote_sign.patch | failures 26 of 53 cases, listed_misses 1 |

The reset test releases rst_n between clock edges, with word_clk 0.7% off ref_clk and at an unrelated phase, reads every register, then resets and releases again while both clocks run. Every output bit is sampled on every falling edge of both clocks after each release. The test fails unless the sequencer leaves its start state.

The enable check (tb/check_enable_flops.py) synthesises the logic with Yosys, flattens it and fails unless pd_en, lock and rx_valid are driven straight from a flop output and word_run and integ_en reach the D inputs of the level synchroniser straight from flop outputs. The logic bench cannot see a glitch on these nets, because the model has no gate delays.

The logic bench's cases are listed below. Every case starts from reset, away from its answer, and a failing case is printed and counted. The bench prints listed_misses, the cases that are known to fail and are counted apart from failures, and holds none today. lock_unstable_far_end was one from the pipelining until the model took each sampler's rising and falling thresholds: with the old nominal table a far end 6000 ppm fast ended in the phase time-out after two exits from locked, and with the new one it sets lock unstable after four exits (logic failure note on the lock-unstable edge).

| Case | What it shows |
|---|---|
| lock_band_02, 09, 16, 23, 29 | lock with the target midway between bands, band found, codes within 0.25% of the target, integ away from its rails 20 us later |
| lock_gap_top_quarter | the same with the target 7/8 of the way from band 15 to 16 |
| pd_en_in_search | pd_en low in every sample of start, band and frequency, high in phase, states in order |
| residual_edge_fast, residual_edge_slow | far end 1950 ppm off the reference, the most the frequency state passes, taken up by integ in the right direction |
| payload_after_lock | payload after lock keeps lock and counts errors |
| single_bit_error | one flipped bit keeps lock and counts exactly the errors of a software checker |
| slow_ramp | ring 1.5% slower over 300 us after lock, followed by fine (at least 15 codes) with lock kept |
| reference_above_bands, reference_below_bands | flagged time-out 70 us into the frequency state, codes at the rail and held |
| restart_after_timeout | a restart from CONTROL clears the flag and locks |
| silent_link | no lock, phase time-out |
| prbs31_check | lock on PRBS31 and the exact error count of one flipped bit |
| prbs_order_mismatch | PRBS7 with the checker at PRBS31 ends in the check time-out |
| relock_on_payload | lock lost on a 3% ring step during payload, regained without check |
| relock_after_drift | fine drifts 39 codes after lock, lock lost and regained |
| silent_after_lock | lock left within 1.2 us of silence, loss shown, wait without time-out for 100 us, lock regained when payload resumes |
| second_pause_in_phase | on a re-acquisition from wait, the far end stops for 30 us once phase is reached. The phase time-out returns to wait with the loss shown and no flag, and payload then locks again with lock unstable clear |
| second_pause_from_frequency | the same with a pause of 80 us from the frequency state on. Band and frequency count the free ring, so only phase times out |
| pauses_in_a_row | four re-acquisitions in a row each meet a 30 us pause in phase. The first three return to wait, the fourth sets the flag in phase, and the flag holds with payload back |
| bands_lost_after_lock | after lock the ring halves, outside every band. The re-acquisition's first frequency time-out, within 90 us of the loss, is flagged with the codes at 31 and 255 and held |
| far_end_off_after_lock | after lock the far end moves 2% fast. Votes arrive (VOTES at least 64) and never balance, so the re-acquisition's first phase time-out is flagged and held |
| band_entry_on_window_end | a restart from locked enters band on each cycle from 3 before to 3 after the end of the running 1024-cycle window. Band never takes that window's count, and 12 us later the frequency state runs on the locked band |
| lock_unstable_5500ppm, lock_unstable_far_end | a far end 5500 or 6000 ppm fast locks, rails integ and leaves again and again. Lock unstable rises within 1.5 ms after at least 4 exits with no time-out, a write of 1 clears it, and a restart clears it once it has risen again. The 6000 ppm case sits at the edge of the lock range |
| errors_read_while_counting | ERRORS read every 0.2 us while 16 flipped bits arrive never goes down and ends at the exact count |
| margin_read_while_counting | every code's count reads the same each time during a scan, with counts above 0 at both ends and just outside the open region |
| margin_sampler_offset | a monitor offset of plus and minus 4 DAC steps moves both edges of the open region by 4 codes the opposite way |
| margin_count_ones | counting ones gives 255 (saturated) at the bottom code, 0 at the top and about half at the eye centre |
| generator_on_rx_word | with payload on the link, rx_word follows PRBS7 only once CONTROL puts the generator on it |

The rule cases below each check one rule of the sequencer or the checker, and section 7 gives the rules that each catches. Sparse transitions come from the model's source in runs of a set length, each run giving one transition and so one vote. A case may scale the ring table, move the far end's rate or write a register, but never changes the RTL.

| Case | What it shows |
|---|---|
| phase_votes_below | runs of 115 bits (about 252 votes in the phase state's 20 us after its dropped first window) end in the phase time-out |
| phase_votes_above | runs of 90 bits (about 322 votes) pass phase and end in the check time-out |
| phase_beyond_lock_range | a far end 2% off the reference ends in the phase time-out without lock |
| phase_first_window | the phase state lasts at least two windows |
| frequency_one_count | the codes lie within 2 counts of 1024 (one of acceptance, one of gating) at the end of the frequency state, at five target positions in a band gap |
| frequency_halving | on a table with fine's step made 1.3 counts, where the full trim of a 2-count error only swaps its sign, lock comes within 100 us |
| frequency_least_step | with FINE_STEP written at 10, where trims of 2 and 3 counts round to no code, lock comes within 100 us |
| recentre_direction | while the ring slows faster than re-centring follows, every re-centre steps fine one code up and moves integ back down |
| recentre_holdoff | in the same drift, re-centres come at least three windows apart |
| railed_exit | with fine at 255 and integ at its rail while the proportional path still tracks, locked is left |
| loss_votes_below, loss_votes_above | after lock, runs of 17 bits (60 votes a window) lead to wait with the loss shown, and runs of 15 bits (68 votes) keep lock |
| wait_votes_below, wait_votes_above | in wait, runs of 17 bits keep the sequencer waiting for 15 us, and runs of 15 bits start a re-acquisition |
| wait_first_window | with transitions back as soon as lock is left, wait lasts two windows |
| relock_fine_hold, wait_fine_hold | on a table with fine spanning 2.4 band steps, fine drifts at least 30 codes after lock, and the ring then steps to where only the hold code can answer the band search. The re-acquisition from locked, or from wait after a silence, enters band with band 16 and fine 100 and locks again |
| word_domain_cleared | VOTES reads 0 through band and frequency on first training, and integ reads 32 through them on a re-acquisition from integ 41 |
| checker_run_length | with payload through phase, a far end that goes silent in check ends in the check time-out |

The bench runs on the nominal tables only. It simulates no transistor corner and does not show timing, which the flow checks.

## 7. Rule table

Thirty rules each have a patch in tests/rules that removes or reverses the rule in the RTL: twenty-nine rules of the sequencer and the checker's run rule. These patches are deliberate test bugs, applied only to copies of the project, and nothing in CI applies them. `tb/rule_table.sh RUNDIR` copies the committed project into RUNDIR once per patch, applies the patch, runs the logic bench there and prints the cases that fail. On every copy it also runs the enable check of section 6, called as tb/test_logic.sh calls it, and prints its verdict as a column, because the bench cannot see a glitch on an enable decoded from the state: the model has no gate delays. A copy without a patch runs first and must give failures = 0 and pass the enable check. A case that fails on that unpatched copy too, such as the listed miss lock_unstable_far_end, is left out of every patch's list and never counts as catching a rule. A patch that does not apply, a failed build, a bench that stops or an enable check that cannot run ends the script with an error. Two copies run at a time, each building with one job. A patch is written against the RTL as it stands, so a change to the lines it edits means the patch must be rewritten.

The table below gives, for each rule, the patch that removes it, the cases that fail on a copy without it and the enable check's verdict on that copy. It comes from the model, from the run `tb/rule_table.sh /tmp/rules2/table` of commit cf37ad6, which took 18 minutes 53 seconds on two cores. The unpatched copy gave failures 0 of 53 cases with lock_unstable_far_end as its one listed miss, and passed the enable check. Every patch applied and every copy built and ran.

| Rule | Patch | Cases that fail without it | Enable check |
|---|---|---|---|
| band search keeps a bit only while the count is below target | band_keep_bit | all 52 cases but the listed miss | pass |
| a detector window that ends in the cycle in which a state starts a new one is ignored | window_end_on_start | band_entry_on_window_end | pass |
| fine's binary search keeps a bit only while the count is below target | frequency_keep_bit | frequency_least_step, relock_fine_hold, wait_fine_hold | pass |
| frequency state accepts a window within 1 count (4 with the patch) | frequency_one_count | lock_band_09, lock_band_16, residual_edge_slow, lock_unstable_5500ppm, frequency_one_count | pass |
| fine trim halves its step at each reversal of the error | frequency_halving | frequency_halving | pass |
| fine trim moves fine by at least one code | frequency_least_step | frequency_least_step | pass |
| pd_en low in start, band and frequency | pd_en_in_search | 28 cases, among them pd_en_in_search and every lock_band case | pass |
| word domain held cleared, integ at 32, until the phase state | word_domain_clear | lock_unstable_5500ppm, phase_first_window, relock_fine_hold, word_domain_cleared | pass |
| pd_en, integ_en, word_run and lock registered from the next state, not decoded from the state | enables_decoded | missed by the bench | fail |
| phase passes only on balanced votes | phase_balance | far_end_off_after_lock, phase_beyond_lock_range | pass |
| phase judges its sums from 256 votes (1 with the patch, in the pause rule too) | phase_vote_minimum | phase_votes_below | pass |
| phase drops its first window | phase_first_window | phase_votes_below, phase_first_window | pass |
| a re-acquisition skips check | reacquire_skips_check | relock_on_payload, silent_after_lock, second_pause_in_phase, second_pause_from_frequency | pass |
| in a re-acquisition, a phase time-out with fewer than 256 votes returns to wait with the loss reported (a pause) | phase_pause_wait | second_pause_in_phase, second_pause_from_frequency, pauses_in_a_row | pass |
| in a re-acquisition, band and frequency time-outs stay sticky (pauses with the patch) | search_timeout_sticky | bands_lost_after_lock | pass |
| a phase time-out whose votes never balanced stays sticky | phase_unbalanced_sticky | far_end_off_after_lock | pass |
| the fourth re-acquisition in a row that ends in a time-out sets the sticky flag | pauses_in_a_row | pauses_in_a_row | pass |
| a run of identical bits longer than the order is a checker error | checker_run_length | errors_read_while_counting, checker_run_length | pass |
| locked is left on a window more than 4 counts off | locked_frequency_exit | relock_on_payload, relock_after_drift, bands_lost_after_lock, lock_unstable_5500ppm, relock_fine_hold | pass |
| locked is left on a railed integ | railed_exit | railed_exit | pass |
| exits from locked are counted, and the fourth within the window sets lock unstable | lock_unstable | lock_unstable_5500ppm | pass |
| a re-centre steps fine toward integ | recentre_fine_direction | slow_ramp, relock_after_drift, lock_unstable_5500ppm, recentre_direction, recentre_holdoff, relock_fine_hold, wait_fine_hold | pass |
| a re-centre moves integ back by the same frequency | recentre_integ_direction | recentre_direction, recentre_holdoff | pass |
| two windows are ignored after a re-centre | recentre_holdoff | recentre_holdoff | pass |
| locked is left below 64 votes in a window (8 with the patch) | loss_threshold_locked | loss_votes_below | pass |
| leaving locked for wait reports the loss of signal | loss_report | silent_after_lock, loss_votes_below | pass |
| wait returns to band from 64 votes in a window (8 with the patch) | loss_threshold_wait | wait_votes_below | pass |
| wait drops its first window, entered from locked or on a pause | wait_first_window | wait_first_window | pass |
| band 16 is reloaded on entry to band from locked or wait | band_entry_band_reload | bands_lost_after_lock, relock_fine_hold, wait_fine_hold | pass |
| fine's hold code is reloaded on entry to band from locked or wait | band_entry_fine_reload | lock_unstable_5500ppm, relock_fine_hold, wait_fine_hold | pass |

The bench misses one rule, the registered enables: on the copy with enables_decoded.patch every case but the listed miss passes, since the decoded enables take the same value as the registered ones in every cycle, and only the enable check fails. No other rule is missed. The listed miss lock_unstable_far_end fails on the unpatched copy and on every patched copy but four (band_entry_band_reload, frequency_keep_bit, phase_balance and phase_unbalanced_sticky), and the table counts it for no rule. Lock unstable is therefore caught by lock_unstable_5500ppm alone.

Thirteen rules are caught by one case each, so a change to any of those cases needs the table run again. The dropped first windows of phase and wait change only how long those states last here, so their cases check that time. The least trim step matters only when a trim rounds to no code, which no other case of the bench gives, so its case writes FINE_STEP far below the ring's own step.

## 8. Timing and flow

The logic is taken from RTL to a routed layout by the stock OpenROAD flow on sky130hd. flow/run.sh runs the flow with flow/config.mk and the constraints in flow/datcor_logic.sdc, in a run folder of its own, and then times each corner alone in OpenSTA on the routed netlist with the flow's extracted parasitics and both clocks propagated. The flow bench (benches/flow.sh, `make flow`) reads its figures from those sessions and from the flow's route log. NUM_CORES sets the flow's threads (2 unless given).

### 8.1 Set-up

The table gives the flow's settings.

| Item | Setting |
|---|---|
| ref_clk | 10.667 ns (93.75 MHz) |
| word_clk | 5.0 ns (200 MHz) |
| Corners | slow, sky130_fd_sc_hd__ss_100C_1v60; fast, sky130_fd_sc_hd__ff_n40C_1v95; both repaired by the flow |
| Derate | 5% early and late, on cells and nets (set_timing_derate) |
| Repair margins | setup 0.1 ns, hold 0.1 ns |
| Synthesis | Yosys read_slang, the generic abc left out (-noabc), adders mapped to gates (ADDER_MAP_FILE empty) |
| Floorplan | core utilisation 35%, placement density 0.55 |
| Parasitics | the flow's OpenRCX extraction with the platform's rules, one set for both corners |

The ports are constrained as the table gives. Every input is driven by sky130_fd_sc_hd__buf_2 and every output carries 20 fF.

| Ports | Constraint |
|---|---|
| rx_data, rx_edge, rx_mon | input delay 1.0 ns (min) to 1.5 ns (max) after both edges of word_clk, the demux's change a quarter period after each edge with 0.25 ns either side |
| rx_word, rx_valid | output delay 1.0 ns (max) and 0 (min) on word_clk |
| reg_addr, reg_wdata, reg_write | input delay 0.5 ns (min) to 2.0 ns (max) on ref_clk |
| reg_rdata, lock, timeout | output delay 2.0 ns (max) and 0 (min) on ref_clk |
| band, fine, pd_en, mon_code, integ | set_max_delay of 5 ns from their registers, clock latency included, and no hold check, because no clock captures them |
| rst_n | false path, with recovery and removal timed from the reset synchronisers |

The timing sessions read the flow's final netlist, which leaves out the antenna diodes as physical cells, so their small loads are not timed. The drivers left without parasitics are the clock tree's dummy loads and the tie cells.

The two clocks are bounded against each other as section 5 describes. The input delays count from word_clk at the port, so the word clock's tree latency (about 1.7 ns at the slow corner) eats the hold side of the demux streams, and the flow's hold repair adds delay on them.

### 8.2 Figures

The table gives the flow bench's figures from `NUM_CORES=3 signoff sim signoff/datcor.toml flow` at commit 794b413. The flow took 23 minutes and 50 CPU minutes, most of them in pin access and detailed routing. The flow runtime failure note gives the cuts made since and the figures of their runs on the RTL as it stands (setup slack 0.063 ns at the slow corner in its last run). In the CI run of commit 4023e7b the flow bench read 0.0631, 0.2754, 0.8624 and 0.1184 ns, a 5% derate and no route or antenna violation, in 1079 s on two threads and 28.4 CPU minutes.

| Figure | Value | Limit |
|---|---|---|
| flow.setup_slack_slow_ns | 0.2531 | at least 0 |
| flow.hold_slack_slow_ns | 0.2645 | at least 0 |
| flow.setup_slack_fast_ns | 0.8796 | at least 0 |
| flow.hold_slack_fast_ns | 0.1210 | at least 0 |
| flow.derate_pct | 5 | at least 5 |
| flow.route_violations | 0 | at most 0 |
| flow.antenna_violations | 0 | at most 0 |

The worst setup path of the word domain at the slow corner is the demux input rx_edge[4] into capture.early_edge[4] (0.253 ns), which carries the flow's hold buffers, and the worst between its registers is integrator.pending into integrator.low (0.306 ns). The reference domain's is the trim multiply from fine_step into trim_product (1.93 ns), and pd_en meets its 5 ns bound by 0.43 ns. The worst hold check at both corners is the removal of the word reset at the checker's registers (0.26 ns slow, 0.12 ns fast).

The table gives the worst setup slack at the slow corner of each run on the way, from the flow's stage reports or, where routed, from the flow bench.

| Commit | Stage | Word domain | Reference domain |
|---|---|---|---|
| 61c38a4 | global route | -2.49 ns, 16-input error count (errors to error_count) | -0.15 ns, trim rounding and add (trim_shift to fine) |
| 8cd5a77 | clock tree | -1.03 ns, 8-input count through adder cells (errors to high_count) | 0.17 ns, trim multiply; pd_en -0.41 ns against a 4 ns bound |
| f94a3ac | routed | 0.172 ns, demux input | 1.36 ns, trim multiply |
| 0e897c7 | global route | -0.20 ns, PRBS31 quiet window (word_data to quiet31) | 1.03 ns, trim multiply |
| 09479fa | clock tree | -2.71 ns, PRBS31 quiet window from registered transitions | 1.24 ns, trim multiply |
| 794b413 | routed | 0.253 ns, demux input | 1.93 ns, trim multiply |

### 8.3 Pipelining

The word domain at 5 ns and the trim at 10.667 ns did not fit the flow's adder cells, as the logic flow timing failure note records. The table lists the registers added and what each moves. None of them changes a decision of the logic.

| Change | Module | Effect |
|---|---|---|
| error count of each half word registered, halves added a word later | datcor_prbs_check | error_count two words after errors |
| checker taps and runs registered before they are combined and selected | datcor_prbs_check | errors one word later |
| checker quiet windows reduced in three registered parts of at most 16 transitions | datcor_prbs_check | none, the parts are ready as the runs of their word are combined |
| margin hits registered before their count | datcor_margin_count | counted words one word later, inside the four settling words |
| word-domain clear registered | datcor_logic | the word domain starts and clears one word later |
| rounded fine step registered between multiply and add, sums narrowed to 11 bits | datcor_sequencer | fine takes its new code one reference cycle after the next detector window starts, inside its 16 settling cycles |

### 8.4 Logic bench before and after

The logic bench (`bash benches/logic_bench.sh DIR`) was run on the RTL of commit 61c38a4, before the pipelining, and of commit 94e0209, whose RTL the flow figures above were made with. Both runs pass all 26 cases with timeout_flagged 1. Every band and fine code, every state and every verdict is the same. The table lists the case lines that differ, and all others are identical.

| Case | 61c38a4 | 94e0209 |
|---|---|---|
| lock_band_09 | integ 35 | integ 34 |
| lock_band_16 | integ 35 | integ 34 |
| lock_gap_top_quarter | integ 30 | integ 29 |
| residual_edge_fast | lock 58.6 us | lock 58.7 us |
| residual_edge_slow | integ 21 30 us later | integ 20 30 us later |
| errors_read_while_counting | final 48 | final 53 |

The bench prints times to 0.1 us. A copy of it that prints them to 0.1 ns, built outside the project on the same two RTL versions, shows every lock and the check time-out of prbs_order_mismatch exactly one reference cycle (10.67 ns, which is also one word period, because word_clk and ref_clk both run at 93.75 MHz) later, for example lock_band_02 at 55.9093 and 55.9200 us. The registered clear ends the phase state's 64-word windows one word later, and the sequencer sees each end at its next reference edge. The frequency time-outs (78.8 us), the phase time-out of silent_link (74.5 us) and the 1.12 us in which silent_after_lock leaves lock are unchanged. Times therefore move by one word, which the architecture allows. integ is sampled 20 us or 30 us after lock, so the later lock moves four of those samples by one code (64 net votes). errors_read_while_counting flips its 16 bits at fixed times, which now fall on other bits of the pattern. Its final count equals the software checker's count in both runs.

The PRBS known answers of `make logic_test` still pass. Their silent-link counts are now 128, 123 and 114 errors at PRBS7, PRBS15 and PRBS31, against 146 to 160 before, because the count lags the checker by more words inside the test's 12 silent words.
