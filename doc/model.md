# DATCOR lane model

The lane model is a bit-by-bit C++ simulator of the receive lane, from the far-end driver to the 16-bit word, built around the Verilated datcor_logic. The analog part advances on a fixed grid of 1/16 UI. The ring, the samplers, the detector and both logic clocks are events in time order between grid points. Every parameter comes from one JSON file written by the block runs at one corner. The library is model/sim, the command is datcor_model, and both are built by `make build`.

## 1. Front end

### 1.1 Preamp

Each driver transition at time t_k adds the plate-to-preamp response s(t) to the linear preamp output, with the sign of the transition (+1 for 0 to 1):

    x(t) = sum_k sign_k * s(t - t_k)

The response is held on the grid at eight sub-step offsets, so a transition between grid points costs one blend of two rows. Taps whose value differs from the final one by less than 1e-5 of the peak are left out. The preamp output is

    p(t) = limit_v * tanh(x(t) / limit_v) + offset_v

and is taken as linear between grid points.

### 1.2 Hysteresis

The state goes high when p rises past upper_v and low when p falls past lower_v. The crossing time is interpolated inside the grid step. A flip to high adds D(t - t_f) to the stage output, where D is the step wave less low_v, and a flip to low subtracts it. The output at rest is low_v (high_v when the preamp offset alone lies above upper_v).

### 1.3 Linear stage and summer

Both paths pass the summer's normalised step response S. The hysteresis path uses the cascade of D and S, applied at each flip time. The linear path uses the cascade C of the linear step and S, averaged over one grid step because p is linear between grid points:

    y(t) = hys_gain * (low_v + sum_f sign_f * (D * S)(t - t_f))
         + lin_gain * (C_end * p(t_m) + sum_m (p_m - p_(m-1)) * (R(t - t_(m-1)) - C_end))
    R(tau) = (1/dt) * integral over [tau - dt, tau] of C

The summer output is computed only where a sampler asks for it.

The model bench measures these waves on the extracted dual-path core, biased by the bias block. The stage run and the summer run drive the core through the preamp's output impedance, which the preamp transfer run reads at 10 MHz (resistance) and 1.5 GHz (capacitance) on an unloaded preamp with its offset loop held. The summer has no pins of its own in the drawn core, so S is a two-pole step fitted to a flip of the core: the summer's inputs, weighted by hys_gain and lin_gain, are filtered by both poles and scaled by one common factor to match its output. The bench refuses a fit whose residual exceeds 3% rms of the output step, or whose factor lies outside 0.8 to 1.25.

## 2. Clocks and samplers

The ring phase is counted in ck0 periods. ck0 rises at whole periods, and ck90, ck180 and ck270 rise at ck90_ui / 2, ck180_ui / 2 and ck270_ui / 2 of a period, so the measured quadrature and duty errors set the sampling instants. The threshold of every sampler and of the monitor moves with its last decision, so each has two thresholds at the summer output. The rising threshold is the one met after a 0 and the falling threshold the one met after a 1. A sampler decides 1 when y(t_clock + aperture_s) lies above the threshold of its last decision, and the monitor does the same with the two thresholds of mon_code. A margin scan therefore opens about half the monitor's memory less on each side than a monitor without it. The scan's margin in volts is read from the mean of the two thresholds at the open codes. The model bench measures each sampler's thresholds on slow ramps of -20 to +20 mV and back in 1 mV steps, and the monitor's at codes 0, 16, 32, 48 and 63, each test after a clear decision of the other sign, and reads the other codes along the ladder. The monitor is measured only when a margin scan is asked (make model SCAN=margin), because its bits reach nothing in the logic but the margin counter. Without its thresholds the monitor bit stays at 0, and the lock, track, tolerance and eye runs give the same figures.

## 3. Ring

The ck0 frequency is

    f = F(band, fine) * G(integ) * P * scale

F is read along its bend: in each grid band as a polynomial through the table's fine codes (a parabola through three, a cubic through four), then the same way over the grid bands of the band's own segment, where a segment ends at each code of ring.band_steps and is never read across, G is integ_ratio interpolated in integ, and scale is the table factor that the testbench sets or ramps. P is up_ratio while up is driven, dn_ratio while dn is driven, and 1 otherwise or while pd_en is low. The phase integrates f exactly between events, because f is constant between them.

A table may also list single points (ring.points), which are read as they stand. Such a table is partial: a code that is neither on a listed point nor on a band between the grid's first and last has no frequency, and a run that reaches one stops with an error. The lane bench writes a partial table that holds the band search's path at fine 100 and the band found over fine 0, 128 and 255.

## 4. Phase detector

Each ck0 period n gives two Alexander half votes, the e0 half from (D0, E0, D1) and the e1 half from (D1, E1, next D0). An edge sample that differs from the data before it marks the clock late, one that differs from the data after it marks it early. Both halves are formed at the ck0 edge t_n that takes the next D0, and each reaches the ring after its own latency:

    h0(t) = e0 half of the latest period n with t_n + latency_e0_s <= t
    h1(t) = e1 half of the latest period n with t_n + latency_e1_s <= t

The ring is driven up while h0 and h1 are late and not early, dn while they are early and not late, and neither otherwise. pd_en gates the drive at once.

The transistor detector registers the e1 half of one period with the e0 half of the next, so its e1 half reaches the ring about one ck0 period after its e0 half. With the two measured latencies the model pairs the same halves, h1 from period n - 1 with h0 from period n.

### 4.1 Latency run

The model bench measures both latencies on the schematic detector driving the ring (benches/model/bbpd.spice). Four sample streams, each changing 0.2 ns after its own clock phase, give four votes in a fixed order. The table lists them with the ck0 edge, counted from the bench's first, that takes each vote's next D0.

| Vote | Half | ck0 edge | Output |
|---|---|---|---|
| 1 | e1 | 4 | up |
| 2 | e1 | 8 | dn |
| 3 | e0 | 11 | up |
| 4 | e0 | 13 | dn |

A half's latency is the mean delay of its up and dn vote from the detector clock's rising edge nearest its ck0 edge. The bench stops when the detector's rising up and dn edges differ from the table in number or order, when a detector clock edge is missing, or when a latency lies outside 0 to two ck0 periods, so a detector with its outputs swapped stops the bench rather than handing the model a latency. The self-test of the bench (`python3 benches/model.py self-test`) reads known vote times and waves through the same functions.

Both runs in the next table were made with `signoff sim signoff/datcor.toml model --corner tt` and DATCOR_JOBS=2 at commit 6474ffa, the first on a copy with tests/faults/bbpd_outputs_swapped.patch applied. Latencies come from the schematic detector, and the other figures from the model on the blocks measured in the same run. Error counts and jitter tolerance are estimates with the jitter of the bench (0.3 UIpp at 1 MHz, 0.02 UI rms). The last column gives the model bench of the CI run of f3bcf86 (DATCOR, section 2.2), in which the model took the mean of the two latencies.

| Figure | Outputs swapped | Detector unchanged | CI run, mean latency |
|---|---|---|---|
| Result | stopped at the latency run: "the detector voted dn, up, dn, up where its samples call for up, dn, up, dn" | passed | passed |
| Latency of the e0 half, the e1 half | none | 902 ps, 2235 ps | |
| Lock time, worst of 34 runs (failures) | | 55.9 us (0) | 55.9 us (0) |
| Errors in 10^7 bits at +300 ppm, -300 ppm | | 0, 0 | 0, 0 |
| Jitter tolerance at 1 MHz, 10^6 bits a step | | 4.54 UIpp | 4.58 UIpp |
| Model summer eye width, height | | 0.875 UI, 490 mV | 0.875 UI, 490 mV |
| Codes found (band, fine, integ) | | 15, 128, 31 | 15, 128, 32 |
| Run time, wall and CPU | 5.0 min, 9.6 CPU min | 6.1 min, 11.3 CPU min | |

The e1 half arrives 1333.3 ps after the e0 half, one ck0 period within 0.1 ps, so the model pairs the halves as the detector does. The run with the outputs swapped stopped when the bench read the latency run's result, after the ring-table, front-end and monitor runs that the pool had started before it.

## 5. Far end

The far end sends at 16 * reference_hz * (1 + ppm * 1e-6). Bit k starts at

    t_k = k * UI + (sj_uipp / 2) * UI * sin(2 pi sj_hz * k * UI) + rj_ui_rms * UI * n_k

where n_k is a standard normal draw from a fixed seed, one for each bit whether it changes or not. Only changes of bit are transitions. The source sends PRBS7, PRBS15 or PRBS31 from a seed (the sequence of prbs_bits), seeded random payload, or nothing (silent). An injected error inverts one sent bit while the intended bit, against which errors are counted, stays as it was.

## 6. Logic interface

The demux and the 2:1 capture are modelled as one delivery. Every fourth ck0 edge toggles word_clk, and just before the toggle the four ck0 periods that ended are placed on the logic's inputs, as the table shows. The falling edge therefore takes the earlier byte of each word and the rising edge the later one. ref_clk runs from reference_hz. rst_n is released on a falling ref_clk edge 100 ns after the start.

| Input | Bit 2i | Bit 2i+1 |
|---|---|---|
| rx_data | D0 of period i | D1 of period i |
| rx_edge | E0 of period i | E1 of period i |
| rx_mon (bit i) | monitor of period i | |

Period 0 is the earliest. band, fine, integ, pd_en and mon_code are read after every logic clock edge and take effect at once. A register access sets the port on a falling ref_clk edge, is taken on the next rising edge and is read back on the falling edge after it.

## 7. Errors

Once the logic asserts lock, each rx_word (bit 0 earliest) is compared with the intended bits. The first 256 received bits fix the latency by the fewest errors over the candidates from 200 bits before to 8 bits after the latency expected from time (40 before when the samplers are counted directly). Every later bit is compared at that latency, so a slip counts as errors. Bits that do not align within 32 errors in 256, and bits sent while lock is lost after the first lock, count as errors. Every error count of the model is an estimate that assumes the jitter stated with it and no other noise.

## 8. Runs

datcor_model takes the parameter file and a mode and prints "name = value" lines. It exits with 2 on a missing or garbled parameter file or argument, or on --scan margin with a file that holds no monitor thresholds, and with 1 when a run cannot give its figures (track, eye or all without a lock at scale 1, or an error during a run). The table lists the modes. Every lane run sends PRBS7 at --ppm with the random jitter of --rj. Lock runs stop at lock, at the time-out flag or 121 us after the release of rst_n. That is the sequencer's own time-out, the start time and the time-outs of band, frequency, phase and check added up (1, 20, 70, 20 and 10 us).

| Mode | Runs | Prints |
|---|---|---|
| lock | lock at scale 1, then one lock with the target midway between each band and the next at fine's hold code 100 (32 runs), and one with it in the top quarter of the gap between bands 15 and 16 | band, fine, integ, lock_time_nominal_us, lock_time_us (worst), lock_runs, lock_failures |
| track | lock with random jitter, start the sinusoid at one of its zero crossings, count at least --bits bits | errors, tracked_bits, lock_losses, ppm, sj_uipp, sj_hz, rj_ui_rms, track_bits_per_cpu_second |
| tolerance | sinusoid doubled from --sj's amplitude until a step fails (at most 6 steps, 8 UIpp at most), then 6 halvings; each step is a lock and --step-bits tracked bits with --rj | jitter_tolerance_uipp, tolerance_fail_uipp, tolerance_steps, step_bits |
| eye | lock at scale 1, then the summer eye of 4000 PRBS7 bits with no jitter on a grid of 1/64 UI | eye_width_ui, eye_height_mv, eye_centre_s, band, fine, integ, locked |
| all | lock, track and, with --scan margin, the logic's margin scan of mon_code 0 to 63 against D0 | the above, margin_found, margin_open_low_code, margin_open_high_code, margin_mv |
| bathtub | for each offset from -0.5 to +0.5 UI in steps of --offset-step (1/32 UI by default), a fresh lock, then d0 and d1 moved by the offset from the locked position (the edge samplers and the monitor stay) and --step-bits bits counted with --sj and --rj; with --scan margin also the logic's count at each mon_code | bathtub_step lines (offset, errors, bits, locked), bathtub_open_low_ui, bathtub_open_high_ui, bathtub_steps, and monitor_step lines (code, count) with the scan |

In the bathtub mode the offset data samples still vote in the detector, so past the eye's edges the loop can slip and the error ratio can exceed 0.5. `make plots` draws the bathtub, the margin scan, the training trace (--trace) and the jitter tolerance against frequency from these modes.

A lane that does not lock is a result of the lock mode, not an error, so the mode prints every figure and exits 0 when runs fail. A run that has not reached locked when it stops is a failure, and its lock time is taken as the sequencer's time-out, so a single failed run puts lock_time_us above 100 us. The table gives the lock figures.

| Figure | Value |
|---|---|
| band, fine, integ | codes of the run at scale 1 at lock, -1 when that run failed |
| lock_time_nominal_us | lock time of the run at scale 1 from the release of rst_n, the time-out when it failed |
| lock_time_us | longest lock time over every run, the run at scale 1 included |
| lock_runs | runs made, 34 |
| lock_failures | runs not locked within the time-out |

Every mode prints bits_per_cpu_second over all its lane runs. eye_centre_s runs from the 50% point of a driver edge to the centre of the summer eye of the bit that it starts. The defaults are --bits 1e6, --step-bits 1e6, --sj 0.3,1e6, --rj 0.02, jitter seed 1 and PRBS seed 127. --seed sets the jitter seed, and the PRBS seed to seed mod 127 plus 1.

## 9. Parameter file

The file is one JSON object. Times are in seconds, voltages differential in volts and frequencies in Hz. A wave is {"dt_s": number, "values": [numbers]} sampled from t = 0, and the model holds its last value beyond its end. The table lists the keys. Other keys are ignored.

| Key | Contents |
|---|---|
| corner | name, process, vdd, temp_c |
| ui_s, reference_hz | bit time and reference frequency |
| plate_to_preamp | wave, linear preamp output for one 0-to-1 driver transition at 0.8 Vppd, t = 0 at the driver edge's 50% point, at least 16 UI |
| preamp | limit_v, offset_v |
| hysteresis | upper_v, lower_v (thresholds at the preamp output), low_v, high_v, step (wave of a flip to high from low_v) |
| linear | step, wave for a 1 V step at the input |
| summer | hys_gain, lin_gain, step (wave settling to 1, checked within 5%) |
| samplers | rising_v and falling_v, each with d0, e0, d1 and e1, aperture_s |
| monitor | optional, needed by --scan margin: rising_v and falling_v, 64 values each for mon_code 0 to 63 (a falling threshold more than 5 mV above its rising one, or 100 mV below it, is refused) |
| clocks | ck90_ui, ck180_ui, ck270_ui (rising edges after ck0's, in order within 2 UI), quadrature_error_ui, duty_pct |
| ring | bands, fines (strictly increasing), band_steps (codes where fine's weight steps, empty for one segment), freq_hz[band][fine], integ_codes, integ_ratio, up_ratio (above 1), dn_ratio (below 1), and optionally points, each {band, fine, freq_hz}, which make the table partial |
| bbpd | latency_e0_s, latency_e1_s, from the ck0 edge that takes the next D0 to the ring, for the e0 and e1 halves |

## 10. Nominal parameter file

tests/cases/model_nominal.json holds nominal tables set by hand for the model's unit tests. They are not measured and say nothing about a corner. model_nominal (model/gen/nominal_params.cpp) writes the file. The table gives its main values.

| Part | Nominal value |
|---|---|
| plate_to_preamp | 50 ps delay, rise 80 ps, decay 330 ps, 0.5 V peak, 18 UI |
| preamp | limit 0.2 V, offset 3 mV |
| hysteresis | thresholds +-40 mV, levels +-0.2 V, 60 ps rise |
| linear, summer | gain 1 with 53 ps, summer 70 ps; hys_gain 1.2, lin_gain 0.5 |
| samplers | thresholds 3 mV either side of +2, -3, -1.5 and +2.5 mV, aperture 15 ps |
| monitor | -251 mV + 8 mV a code, rising 10 mV above and falling 10 mV below |
| clocks | ck90 0.505 UI, ck180 1.0 UI, ck270 1.51 UI |
| ring | 32 bands from 640 to 900 MHz at fine 100 (about 1.1% apart), fine about 0.07% a code with slight curvature, integ 0.019% a code, up +1.04%, dn -1.02% |
| bbpd | latency 0.92 ns for the e0 half, 2.253 ns for the e1 half (one ck0 period later) |

The table gives the model's figures on this file from runs of datcor_model at commit 6474ffa: the all mode with the arguments of `make model-nominal` at PPM=300 and at PPM=-300 SCAN=margin, and the tolerance and eye modes with the default arguments. They come from the model on nominal tables, not from a corner, and the error counts are estimates that assume 0.3 UIpp of sinusoidal jitter at 1 MHz and 0.02 UI rms of random jitter, with no other noise.

| Figure | Value |
|---|---|
| Codes after lock (band, fine, integ) | 13, 122, 31 to 32 |
| Lock time at scale 1 | 55.9 us |
| Worst lock time over 34 runs (scale 1, each band, one gap), failures | 55.9 us, 0 |
| Errors in 1e7 tracked bits at +300 ppm | 0 |
| Errors in 1e7 tracked bits at -300 ppm | 0 |
| Jitter tolerance at 1 MHz, 1e6 bits a step | 4.24 UIpp (4.28 failed) |
| Summer eye width, height, centre | 0.97 UI, 480 mV, 495 ps |
| Margin scan after tracking at -300 ppm (open mon_code, opening) | 2 to 61, 472 mV |

## 11. Speed and accuracy

In the two all runs of section 10 the command ran 5.1e5 and 4.4e5 bits a CPU second while tracking around the logic and 4.6e5 and 4.3e5 over the whole run (28 and 30 CPU s for 1e7 tracked bits and the lock runs, the margin scan in the second), against the 2e5 needed. The machine was shared with other jobs during these runs. The speed is printed by every run, met or not. A grid of 1/32 UI runs about 40% slower. Between grids of 1/16 and 1/64 UI the summer eye on the nominal file moves by one bin of 1/64 UI in width and by 5 ps in centre. With held codes and no jitter the locked lane samples 0.009 UI from the summer eye centre, with 0.024 UI rms of dither. The grid and dither figures come from earlier runs on the nominal file with one detector latency for both halves (1.773 ns), which were not repeated.
