# DATCOR

DATCOR is the receiver of a capacitively coupled die-to-die link on SKY130. It takes one differential lane from the receive plates to 16-bit words at 1.5 Gb/s NRZ, from a 1.8 V supply (±5%) over -40 to 105 °C. Only edge pulses cross the 80 fF coupling capacitors, so a dual-path front end restores NRZ: a hysteresis stage latches on each pulse, a linear stage of the same topology with negative feedback passes the edge itself, and a weighted summer adds the two. Four StrongARM samplers on quadrature phases of a 750 MHz four-stage ring give half-rate data and edge samples. A bang-bang phase detector steers the ring's proportional input, and 1:4 transistor demultiplexers hand eight bits at 187.5 Mb/s to the logic.

## 1. Block diagram

```
 far-end driver  3 mm route   80 fF     plates         preamp      hysteresis --+
 0.8 Vppd, 50 R ===RLGC====||====+== plate_bias ====> 3 x CML ==+              summer ==+==> sampler D0 @   0 deg --+
 100 ps, 150 fF              ||  |   100 fF ESD+wire            +=> linear ---+          +==> sampler E0 @  90 deg   |
                                                                                         +==> sampler D1 @ 180 deg   +--> demux x5 --> logic
                                                                                         +==> sampler E1 @ 270 deg   |    (1:4)       (2:1, 16 b)
                                                                                         +==> monitor  @   0 deg ----+
   ring (4 diff. stages, 8 phases) --> clock_buffer --> ck0/90/180/270          D0 E0 D1 E1 --> bbpd --> up/dn --> ring
   band, fine, integ codes                              divider: /2 /4 /8 --> demux clocks, word_clk
```

The channel (driver, route and coupling) is the project's own model and is not part of the IP.

## 2. Results

The figures below come from the schematic, simulated in ngspice with junction areas and estimated wire loads, except the dual-path core (hysteresis stage, linear stage and summer), which every bench simulates from its drawn layout as Magic extracts it (capacitance only). Each table names its run: the whole `signoff run` of each configuration of commit c1a82ff in a fresh clone by `.ci/run` (called the CI run below), or runs outside CI that are named where they appear. A transistor run proves no low error rate: it gives only the count of bits compared. Error counts from the model are estimates, with the jitter they assume.

### 2.1 Transistor lane

The lane bench first runs the block runs of the model bench at its corner, lets the logic lock on the model, and hands the band, fine and integ codes that the logic found to the transistor deck. A check run on transistors measures the summer eye's centre and the free ring's frequency at those codes, and the ring starts 0.15 UI from that centre, on the side to which the free ring drifts, so only the phase detector can bring it back. The detector's flops leave the operating point with up asserted for about 3 ns, which pulls the start in by up to 0.055 UI, so a short pilot run of the same deck measures where the start lands and moves the ring's captured state by the difference (lane start failure note). Rows hold the start offset at bit 2 (at least 0.12 UI), the net votes toward the centre over the settling window (at least 8, since each vote moves ck0 by 0.02 UI) and the model's eye centre against the transistor's (within 0.1 UI). A copy with the detector's outputs held, run once at ss, failed lane_phase_error (0.216 UI) and lane_pull_in_votes (0). The bench compares 127 PRBS7 bits after a 64-bit settling window, at the one bit order of the architecture (D0 first in each pair). The preamp drives the extracted core. The table gives the lane of the CI run at the three corners.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Errors / compared PRBS7 bits | 0 / 127 | 0 / 127 | 0 / 127 | 0 errors, at least 127 bits |
| Summer eye width, height | 0.844 UI, 475 mVppd | 0.797 UI, 561 mVppd | 0.875 UI, 407 mVppd | at least 0.55 UI and 150 mVppd (ss) |
| Model eye width against transistors | 5.6% | 7.8% | 3.6% | within 20% (tt) |
| Model eye centre against the check run's | -0.055 UI | -0.055 UI | -0.063 UI | within 0.1 UI |
| Energy of the analog lane with clock buffers | 11.1 pJ/bit (9.28 mA) | 10.5 pJ/bit | 11.9 pJ/bit | at most 40 pJ/bit (tt) |
| Codes from the logic on the model (band, fine, integ) | 15, 139, 31 | 31, 116, 34 | 2, 112, 31 | |
| Ring at those codes against the model's table | 0.009% | -0.015% | 0.027% | within 0.1% |
| Free ring's drift over the settling window | 0.022 UI | 0.081 UI | 0.010 UI | |
| Start offset at bit 2, toward the drift | 0.144 UI | 0.148 UI | 0.149 UI | at least 0.12 UI |
| up and dn votes over the settling window, net toward the centre | 15, 6, 9 | 15, 5, 10 | 14, 6, 8 | at least 8 net |
| Phase error at the first compared bit | -0.032 UI | 0.004 UI | -0.030 UI | within 0.1 UI |
| Quadrature error, duty cycle at the samplers | 0.015 UI, 50.1% | 0.018 UI, 50.8% | 0.013 UI, 50.3% | at most 0.02 UI, 50 +- 2% |
| Errors at 150 mVppd plate pulses (driver) | 0 / 127 (0.475 Vppd) | 0 / 127 (0.459 Vppd) | 0 / 127 (0.496 Vppd) | stretch |

With 150 mVppd pulses the eye centre lies about 0.03 UI later than with the check run's full pulses, from which the start is aimed, so the start there is 0.113, 0.117 and 0.134 UI at tt, ss and ff, with 8, 10 and 5 net votes. No row reads those figures in that case. Each lane run cost 37 to 43 CPU minutes and 53 to 61 minutes of wall time in the CI run, of which the lane deck took about 14 CPU minutes and the pilot run about 2.

### 2.2 Model

The model bench measures the blocks at its corner, writes the model's parameter file and runs the bit-by-bit model around the Verilated logic. The lock time is the worst over 34 runs: one at the corner's own reference, one with the target midway between each band and the next at fine's hold code, and one with the target in the top quarter of a band gap. A run that does not lock counts at the sequencer's 121 us time-out. Tracking runs use 10^7 bits each, with 0.3 UIpp of sinusoidal jitter at 1 MHz and 0.02 UI rms of random jitter assumed, and no other noise. Its stage runs drive the extracted core. The table gives the model bench of the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock time, worst of 34 runs (failures) | 55.9 us (0) | 56.6 us (0) | 67.1 us (0) | at most 100 us |
| Errors in 10^7 bits at +300 ppm, -300 ppm (estimate) | 0, 0 | 0, 0 | 0, 0 | 0 |
| Jitter tolerance at 1 MHz (estimate, 10^6 bits a step) | 4.61 UIpp | 4.31 UIpp | 4.58 UIpp | at least 0.5 UIpp (stretch) |
| Model summer eye width, height | 0.891 UI, 490 mV | 0.859 UI, 590 mV | 0.906 UI, 413 mV | |
| Codes found (band, fine, integ) | 15, 139, 31 | 31, 116, 34 | 2, 112, 31 | |
| Sampler thresholds, rising and falling: D0, E0, D1, E1 | +2.6/-2.6, +4.8/-4.8, +4.1/-3.1, +5.3/-4.3 mV | +0.6/-0.6, +1.8/-0.8, +1.1/-1.1, +1.3/-1.3 mV | +5.5/-5.5, +5.8/-5.8, +3.0/-3.0, +6.3/-5.3 mV | |
| Detector vote latency, e0 and e1 halves | 902, 2235 ps | 961, 2292 ps | 860, 2194 ps | |
| Ring table against its own check points | 0.028% | 0.025% | 0.035% | |

Every sampler and the monitor decide against the threshold of their last decision: the rising one after a 0 and the falling one after a 1, measured on slow ramps of -20 to +20 mV and back after a clear decision of the other sign (nominal devices, so the two are nearly symmetric about zero). The monitor's two thresholds are measured at codes 0, 16, 32, 48 and 63 and read along the ladder between them, so a margin scan shows the monitor's memory. Each half of the detector's votes acts after its own measured latency.

The ring table holds 12 bands by fine codes 0, 128 and 255 and is read along its bend, as a parabola over fine and then over the grid bands of the band's own segment, never across the steps of fine's weight at bands 8, 16 and 24. Against 66 to 78 extra ring points a corner, run outside CI, it reads within 0.088% (0.03 to 0.04% rms), against 0.177% for the bilinear reading of the earlier grid of 4 fine codes (CI time failure note). On the nominal tables in tests/cases the model locks in 55.9 us from every band and tracks +-300 ppm with no error in 10^7 bits (estimate, same jitter), at about 5e5 bits a CPU second.

### 2.3 Front end

The preamp's offset loop filters its outputs through 1.1 Mohm onto 0.8 pF and feeds them back, through an aux pair and a correction pair, into the first stage's loads. The hysteresis bench ramps the core's input at 1 mV/ns both ways, at the preamp's output common mode, and reads the stage's flips inside the extracted core. The frontend bench starts the offset loop 30 mV off its answer at the filter, times its pull-in, then ramps the plates and refers the window centre to the hysteresis input, and runs an .ac of the preamp into the core. It also turns the hysteresis tails off for one .ac and reads the linear stage's signed gain and bandwidth from the core's input to lin_p and lin_n, and its gain on to the summer's output, on the extracted core. Mismatch runs take 30 fixed seeds at tt. Both benches also run at -40 and 105 °C with 1.71 and 1.89 V at every corner (the ends), and rows with the suffix _ends hold them there. The table gives both benches of the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Hysteresis window, nominal devices, at the corner | 78.8 mV | 79.0 mV | 78.7 mV | 50 to 110 mV |
| Hysteresis window over the ends | 65.4 to 91.5 mV | 67.0 to 92.8 mV | 62.9 to 88.9 mV | 50 to 110 mV |
| Hysteresis window, centre over 30 samples | 69.0 to 89.9 mV, -10.0 to 8.6 mV | | | 50 to 110 mV, within 20 mV |
| Window centre referred to the hysteresis input, preamp in front, over 30 samples | -8.1 to 10.4 mV | | | within 20 mV |
| Preamp gain, bandwidth into the core, at the corner | 13.4 dB, 2.57 GHz | 14.1 dB, 2.13 GHz | 14.6 dB, 2.98 GHz | at least 10 dB and 2 GHz |
| Preamp gain, bandwidth over the ends | 12.8 to 14.7 dB, 2.48 to 2.60 GHz | 14.1 to 15.5 dB, 2.13 to 2.26 GHz | 11.4 to 14.6 dB, 2.91 to 3.07 GHz | at least 10 dB and 2 GHz |
| Preamp gain over 30 samples | 11.8 to 15.0 dB | | | |
| Linear stage gain (signed), on to the summer output, bandwidth, at the corner | 1.31, 1.29, 4.24 GHz | 1.58, 1.70, 3.45 GHz | 1.26, 1.34, 5.74 GHz | at least 0.7 V/V, 0.7 V/V and 3 GHz |
| Linear stage gain, bandwidth over the ends | 1.21 to 1.45, 3.87 to 4.63 GHz | 1.24 to 1.58, 3.45 to 4.03 GHz | 1.25 to 1.27, 4.46 to 5.74 GHz | at least 0.7 V/V and 3 GHz |
| Offset loop corner, pull-in to 1 mV, worst over the corner and its ends | 0.47 MHz, 1.89 us | 0.39 MHz, 2.35 us | 0.63 MHz, 1.53 us | at most 1.18 MHz and 5.6 us |

The loop's corner stays a tenth below PRBS7's lowest line (11.8 MHz), and its pull-in a tenth below the model's 56 us lock. The preamp's first stage carries 1.5 mA on 333 ohm loads and its second 401 ohm loads, because at ff, 1.71 V and 105 C the earlier 0.85 mA stage gave 9.46 dB (preamp gain failure note). The preamp now draws 3.21 mA at tt against the plan's 2.4 mA. No row holds the gain over mismatch, which stands in signoff/pending. Runs made outside CI gave 10.3 to 12.4 dB over 30 samples at ff, 1.71 V and 105 C, and a hysteresis window of 55.4 to 76.7 mV over 30 samples at ss, 1.71 V and -40 C. A copy with the linear stage's inputs swapped, a planted fault of the configuration, reads -1.2 to -1.6 V/V and fails both linear gain rows.

### 2.4 Block benches

The block benches hold the ring over die temperature, the monitor's DAC, the phase detector with late samples, the samplers' resolution after the opposite decision, the demultiplexers' timing and current and the bias block's start-up. The ring bench sweeps the die to -40, 27 and 105 °C at each corner's process and supply. It reads the band step from bands 0, 7, 8, 15, 16, 23, 24 and 30 to the band above at fine's hold code, which covers the first step of every segment and both sides of each boundary where band3 and band4 also switch the fine and integ diodes, and fine's step at bands 0, 7, 8, 15, 16, 23, 24 and 31. Inside a segment the step falls or moves steadily with band, so the bands between cannot be worse. The band DAC's boundary bits carry 7.5, 15 and 7 units instead of 8, 16 and 8, sized at fine's hold code 100, which the bench reads from the RTL and holds (ring boundary failure note). Its lock follows the logic's 128-cycle band count and the sequencer's fine trim. A point with dn asserted in every other ck0 cycle shows the proportional path on the shortest pulses that the detector makes. The proportional segments dump into a diode near ctlp's level, because a dump to vdd left each short pulse 16% stronger than its width at ff (proportional pulses failure note). The table gives the block benches of the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Ring span at the corner's temperature | 496 to 1094 MHz | 378 to 823 MHz | 648 to 1417 MHz | 712 to 788 MHz |
| Ring span, worst of -40, 27 and 105 C | 508 to 1054 MHz | 378 to 823 MHz | 689 to 1312 MHz | 698 to 804 MHz |
| Largest band step over the boundaries and temperatures | 3.11% | 3.39% | 2.85% | at most 3.5% |
| Fine step over the bands read and temperatures | 0.064 to 0.097% | 0.068 to 0.095% | 0.053 to 0.093% | 0.05 to 0.1% |
| integ step, reach | 0.0200%, -0.63/+0.63% | 0.0194%, -0.61/+0.60% | 0.0209%, -0.66/+0.65% | at most 0.02%, at least +-0.6% |
| up and dn steps | +1.02%, -1.00% | +0.98%, -0.97% | +1.06%, -1.04% | 0.8 to 1.2% |
| dn asserted in every other ck0 cycle | -0.488% | -0.461% | -0.513% | -0.4 to -0.6% |
| Drift headroom after a lock at any temperature | 7.9% | 6.9% | 4.2% | at least 0 |
| Highest frequency | 1134 MHz | 845 MHz | 1435 MHz | at most 1600 MHz |
| Quadrature error, duty at the samplers | 0.013 UI, 50.1% | 0.015 UI, 50.8% | 0.011 UI, 50.4% | 0.02 UI, 50 +- 2% |
| Monitor span below and above zero, nonmonotonic steps | | 230 mV, 247 mV, 0 | | at least 180 mV each, 0 (ss) |
| bbpd wrong and lost votes of 18, at -40 and 105 C | 0, 0 | 0, 0 | 0, 0 | 0 |
| bbpd latency, late margin, at -40 and 105 C | 2.25 ns, 90 ps | 2.31 to 2.32 ns, 90 ps | 2.21 ns, 92 ps | at most two ck0 periods, at least 80 ps |
| Sampler resolution of 10 mV after a 100 mV opposite decision, worst of -40 and 105 C (wrong decisions) | 178 ps (0) | 244 ps (0) | 140 ps (0) | at most 200 ps (0) |
| demux setup, hold margin, worst of -40 and 105 C | 137 ps, 79 ps | 47 ps, 108 ps | 181 ps, 62 ps | at least 40 ps |
| demux supply current, worst of five, -40 and 105 C | 0.127 mA | 0.118 mA | 0.137 mA | at most 0.2 mA |
| Bias start-up from a supply ramp, -40 and 105 C | 149 to 151 ns | 198 to 204 ns | 104 to 122 ns | at most 500 ns |
| Bias operating current as a share of its design value, -40 and 105 C | 0.82 | 0.71 | 0.94 | at least 0.5 |

The integ step at ff misses its 0.02% by 0.0009% and stands in signoff/pending. The samplers resolve 10 mV after the opposite decision in up to 244 ps at ss and -40 C against 200 ps, after five recorded attempts (sampler resolution failure note), and that row stands in signoff/pending. The sampler bench drives the four samplers behind the real clock_buffer, with the monitor on ck0, the detector, the divider and the five demultiplexers as loads, from the summer's own load resistor at the summer's common mode. The sampler's latch pulls each output up from its own side and down from the other through an inverter, so q and q_b move together, because the NAND latch took 224 ps at ss and its pfets, loaded by the monitor on ck0, gave D0 21 mV of memory at ff and -40 C. Its low-threshold input pair widens the offset spread to 12.7 mV sigma at tt (9.1 mV before, sizing deck run outside CI), which stands in signoff/pending against the plan's 10 mV. The monitor bench runs at ss only in CI, and measures the monitor's threshold after a 0 and after a 1 at codes 0, 16, 32, 48 and 63 (18 to 19 mV apart at ss). The monitor bench drives the summer alone, from its schematic, at the common modes that the extracted core gives its inputs.

Each block's shortest bench was also run once outside CI at four crossed corners (slow and cold, fast and hot at 1.71 V, and both process corners with the other passives). doc/crossed_corners.rst gives the figures. The model's detector-latency run and the sequencer's frequency state were mended after those runs, and the ring's integ and fine steps, which miss there, are listed in signoff/pending.

### 2.5 Logic

datcor_logic (rtl/, doc/logic.md) lints clean under `verilator --lint-only -Wall`. The sequencer re-acquires on its own after a lost lock. During a re-acquisition a phase time-out with fewer than 256 votes counts as a pause of the far end and returns to the wait for transitions, while band and frequency time-outs, a phase time-out whose votes never balanced and the fourth time-out in a row set the sticky flag. A window of the frequency detector that ends in the cycle in which a state starts a new one is ignored. The fourth exit from locked within 699 us sets lock unstable (CONTROL bit 4). Every enable that crosses into the word domain or leaves the logic is a flop output, which a check of the synthesised netlist in `make logic_test` holds. The table gives the logic benches of the CI run.

| Figure | Value | Limit |
|---|---|---|
| Logic bench failures, cases, time-out flagged | 0, 53, 1 | 0, at least 8, 1 |
| Logic bench listed misses | 0 | |
| Reset test unknown output bits, bits checked | 0, 267948 | 0, at least 32 |

A far end 6000 ppm fast (case lock_unstable_far_end) sits at the edge of the lock range. After the word domain was pipelined it ended in the sticky phase time-out after two exits from locked, and it was a listed miss. Since the model takes each sampler's rising and falling thresholds, the nominal table has changed and the case sets lock unstable after four exits again, so it counts as a failure once more. The case at 5500 ppm also sets the flag after four exits.

Each of the sequencer's 30 rules has a patch in tests/rules that removes or reverses it, and `tb/rule_table.sh` applies each to a copy of the project and runs the logic bench and the enable check there. In its run at commit cf37ad6 every rule failed at least one case, except the registered enables, which the model cannot see without gate delays and which the enable check caught. doc/logic.md section 7 gives the table.

The stock OpenROAD flow takes the logic to a routed layout on sky130hd (flow/, `make flow`), with ref_clk at 93.75 MHz, word_clk timed at 200 MHz, the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners and a 5% derate early and late, and each corner is timed alone in OpenSTA on the routed netlist. The checker's error count, its run windows, the margin hits, the fine trim and the word-domain clear are pipelined, and the logic bench decides the same as before with its times one word later (doc/logic.md section 8). In the CI run the slow corner's setup and hold slack were 0.063 and 0.275 ns and the fast corner's 0.862 and 0.118 ns, with the derate read back at 5% and no route or antenna violation, so every flow row is met. The flow took 1606 s on two threads of the loaded machine and 30.2 CPU minutes there, against the 8 CPU minutes planned, which stands in signoff/pending as flow_runtime.

Five planted faults of the lane's configuration, each a patch in tests/faults applied by signoff to a copy of the project, must be caught in every CI run: up and dn swapped at the detector's outputs (bbpd bench, and the model bench's latency run stops on it), the vote sign reversed in the logic (logic bench), band3 and band4 swapped at the ring's pins, which leaves the band table out of order so that the sequencer's search misses some targets (model lock), the linear stage's inputs swapped in the drawn core and its schematic (linear gain row), and the bias block without its start-up device (bias start-up row). One more patch, the detector's outputs held in the lane, is a deliberate test bug run once at ss outside CI and recorded in the lane start failure note, because as a fault it would rerun the lane at every corner. signoff/pending lists every row and part that is still open, with its reason.

### 2.6 Drawn dual-path core

layout/dualpath_core.py draws the core with gdstk as one cell of 212.1 by 69.6 um (14,767 um2): the 1 pF degeneration capacitor and the hysteresis loads on the left, then the hysteresis stage, the summer and the linear stage, each terminal taken up on metal 2 to one metal 3 track a net. The linear stage is placed with its output loads next to its pairs and its tails last, because the first placement ran 65 um output tracks across the stage and left its bandwidth at 2.92 GHz at ss and 105 C (linear bandwidth failure note). doc/dualpath_core_layout.png shows it. signoff/dualpath_core.toml checks it with Magic DRC (full rules) and the kit's KLayout deck, netgen LVS (43 devices, 8 ports) and Magic's capacitance extraction, and its core bench reads the window at the core's input on the extracted netlist with a fixed 75 uA bias. A planted fault that draws the feedback pair's gates to the wrong outputs is refused by LVS. The table gives the core's configuration in the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DRC errors, LVS | 0, match | | | 0, match |
| Wiring capacitance, extracted | 493 fF | | | |
| Window at the core's input, extracted | 84.4 mV | 83.7 mV | 82.7 mV | 50 to 110 mV |
| Smallest plate-shaped pulse that flips the core, worst of rising and falling, extracted | 60.5 mV | 68.1 mV | 55.1 mV | at most 160 mV |

The extraction gives hys_p and hys_n about 24 fF each against the 5 fF once estimated, so the hysteresis stage's outputs were placed next to the summer. The pulse search sends a pulse shaped like the preamp's answer to the plate's edge (a 167 ps ramp through the plate's 0.5 UI high-pass and one 2 GHz pole, 448 ps wide at half height) and halves the gap ten times. Its limit is what the specification's 150 mVppd plate pulse gives through a preamp of 10 dB and 2 GHz (184 mV), less the 20 mV offset budget at the preamp's output.

## 3. Set-up

These commands cover normal use:

```
make lane             # transistor lane, codes from the logic on the model (CORNER=tt, ss or ff)
make model            # block runs and the model (CORNER=ss BITS=10000000 PPM=-300 SJ=0.3,1e6 SCAN=margin)
make blocks           # ring, monitor, bbpd, demux, hysteresis and frontend benches at CORNER
make layout           # draw the core, sign it off, then the lane on its extracted netlist (CORNER)
make flow             # the logic through the stock OpenROAD flow, with its timing at both corners
make test             # every test, then signoff run on each configuration in signoff/
```

`make deps` installs the Debian packages that the build uses (CMake, FFTW, Catch2, nlohmann-json, Verilator, Icarus Verilog, Matplotlib, NumPy, SciPy) and gdstk, which the layout script imports, from PyPI. `make gds` only draws the core into build/gds. `make lint`, `make logic_test`, `make logic_reset` and `make logic_bench` check the logic on its own. `make model-nominal` runs the model on the nominal tables in tests/cases, and `make nominal-params` rewrites that file from its generator. `make channel` runs the channel bench, `make channel-fit` prints the route's ladder values, and `make plots` redraws doc/channel_loss.png and doc/lane_eye_tt.png from the typical lane run of the last `make test`.

The project needs these tools on the PATH: ngspice, Verilator, Icarus Verilog, Magic and netgen (which signoff runs), the SKY130 PDK under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE` for the layout picture, and `signoff`, the sign-off command of this machine. `signoff` judges what the project builds. Only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

CI (`.ci/run`) installs the packages, prints signoff/pending and runs `make test`. The model and lane benches run their block runs in a pool of DATCOR_JOBS ngspice processes (2 under `make test`, 3 by default), because signoff already runs several benches side by side.

The whole CI run of commit c1a82ff in a fresh clone took 115 minutes on 8 cores and 559 CPU minutes (user and system time of the whole run), against the 30 minutes and 200 CPU minutes aimed at, with every configuration as described above. Runs outside CI shared the machine during its first hour and a half (the monitor, sampler, detector and model benches at one corner each and a sizing deck, about 50 CPU minutes that the CPU figure does not count), so its wall time is long. Its six lane runs (three corners and the 150 mVppd case at each) cost 37 to 43 CPU minutes each, of which about 14 are the lane deck, 4 the check run and 2 the pilot, and its three model benches 17 to 19 CPU minutes each. Against the run of commit 4023e7b (65 minutes, 360 CPU minutes) the ring bench now reads about 140 points a corner instead of 53 (15 to 17 CPU minutes a corner instead of 7), the demultiplexers and samplers run at both temperature ends, and the front-end benches at their four ends. On a machine with 2 cores CI would take well over its 120-minute limit. This stands in signoff/pending as ci_time.

## 4. Files

The table lists the folders.

| Folder | Contents |
|---|---|
| spice/ | one block a file, dualpath_core.spice (the drawn core's three stages), lane.spice (wiring), channel.spice (link model) |
| layout/ | gdstk script of the dual-path core |
| benches/ | model and lane benches (model.py and its decks), ring, monitor, bbpd, demux, hysteresis, frontend and core benches, logic benches, channel bench, sizing decks, the crossed corners' configuration (benches/crossed) |
| rtl/ | datcor_logic, one module a file |
| flow/ | the logic's stock OpenROAD flow: run script, configuration, SDC and timing session |
| tb/ | Icarus reset test, PRBS test, logic test script, nominal table writer |
| model/ | C++ measurements, the lane model around the Verilated logic (model/sim), the nominal parameter writer (model/gen), and their tests |
| signoff/ | the lane's and the drawn core's configurations, the locked limits copies, the pending list |
| doc/ | design review table, logic datasheet, model description, crossed corners, open findings, design failure notes, plots |
| tests/ | netlist check, test cases, planted faults, the logic's rule patches (tests/rules), the test runner |
