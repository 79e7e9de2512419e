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

The figures below come from the schematic, simulated in ngspice with junction areas and estimated wire loads, except the dual-path core (hysteresis stage, linear stage and summer), which every bench simulates from its drawn layout as Magic extracts it (capacitance only). Each table names its run: the whole `signoff run` of each configuration of commit f3bcf86 in a fresh clone by `.ci/run` (called the CI run below), the CI run of commit 4023e7b where it is named, or runs outside CI that are named where they appear. A transistor run proves no low error rate: it gives only the count of bits compared. Error counts from the model are estimates, with the jitter they assume.

### 2.1 Transistor lane

The lane bench first runs the block runs of the model bench at its corner, lets the logic lock on the model, and hands the band, fine and integ codes that the logic found to the transistor deck. A check run on transistors measures the summer eye's centre and the free ring's frequency at those codes, and the ring starts 0.15 UI from that centre, on the side to which the free ring drifts, so only the phase detector can bring it back. The detector's flops leave the operating point with up asserted for about 3 ns, which pulls the start in by up to 0.055 UI, so a short pilot run of the same deck measures where the start lands and moves the ring's captured state by the difference (lane start failure note). Rows hold the start offset at bit 2 (at least 0.12 UI), the net votes toward the centre over the settling window (at least 8, since each vote moves ck0 by 0.02 UI) and the model's eye centre against the transistor's (within 0.1 UI). A copy with the detector's outputs held, run once at ss, failed lane_phase_error (0.216 UI) and lane_pull_in_votes (0). The bench compares 127 PRBS7 bits after a 64-bit settling window, at the one bit order of the architecture (D0 first in each pair). The preamp drives the extracted core. The table gives the lane of the CI run at the three corners.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Errors / compared PRBS7 bits | 0 / 127 | 0 / 127 | 0 / 127 | 0 errors, at least 127 bits |
| Summer eye width, height | 0.859 UI, 474 mVppd | 0.813 UI, 560 mVppd | 0.891 UI, 407 mVppd | at least 0.55 UI and 150 mVppd (ss) |
| Model eye width against transistors | 1.8% | 5.8% | 1.8% | within 20% (tt) |
| Energy of the analog lane with clock buffers | 10.3 pJ/bit (8.57 mA) | 9.7 pJ/bit | 11.0 pJ/bit | at most 40 pJ/bit (tt) |
| Codes from the logic on the model (band, fine, integ) | 15, 128, 32 | 29, 116, 32 | 2, 118, 32 | |
| Ring at those codes against the model's table | 0% (a grid point) | -0.025% | 0.017% | within 0.1% |
| Phase error at the start (bit 2), at the first compared bit | 0.057 UI, 0.015 UI | 0.014 UI, -0.038 UI | 0.058 UI, -0.013 UI | first compared within 0.1 UI |
| up and dn votes over the settling window | 12, 8 | 13, 8 | 13, 7 | |
| Quadrature error, duty cycle at the samplers | 0.016 UI, 50.1% | 0.019 UI, 50.8% | 0.013 UI, 50.4% | at most 0.02 UI, 50 +- 2% |
| Errors at 150 mVppd plate pulses (driver) | 0 / 127 (0.471 Vppd) | 0 / 127 (0.456 Vppd) | 0 / 127 (0.492 Vppd) | stretch |

### 2.2 Model

The model bench measures the blocks at its corner, writes the model's parameter file and runs the bit-by-bit model around the Verilated logic. The lock time is the worst over 34 runs: one at the corner's own reference, one with the target midway between each band and the next at fine's hold code, and one with the target in the top quarter of a band gap. A run that does not lock counts at the sequencer's 121 us time-out. Tracking runs use 10^7 bits each, with 0.3 UIpp of sinusoidal jitter at 1 MHz and 0.02 UI rms of random jitter assumed, and no other noise. Its stage runs drive the extracted core. The table gives the model bench of the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock time, worst of 34 runs (failures) | 55.9 us (0) | 55.9 us (0) | 67.0 us (0) | at most 100 us |
| Errors in 10^7 bits at +300 ppm, -300 ppm (estimate) | 0, 0 | 0, 0 | 0, 0 | 0 |
| Jitter tolerance at 1 MHz (estimate, 10^6 bits a step) | 4.58 UIpp | 4.43 UIpp | 4.61 UIpp | at least 0.5 UIpp (stretch) |
| Model summer eye width, height | 0.875 UI, 490 mV | 0.859 UI, 590 mV | 0.906 UI, 414 mV | |
| Codes found (band, fine, integ) | 15, 128, 32 | 29, 116, 32 | 2, 118, 32 | |
| Ring table against its own check points | 0.029% | 0.026% | 0.036% | |

Since that run the model takes each half of the detector's votes with its own measured latency instead of their mean. The model bench at tt, run outside CI at commit 6474ffa, gave e0 and e1 latencies of 902 and 2235 ps, a worst lock of 55.9 us with no failure, no error at +-300 ppm and 4.54 UIpp of jitter tolerance (estimate, same jitter), and it stops at its latency run on a detector with up and dn swapped (doc/model.md).

The ring table holds 12 bands by fine codes 0, 128 and 255 and is read along its bend, as a parabola over fine and then over the grid bands of the band's own segment, never across the steps of fine's weight at bands 8, 16 and 24. Against 66 to 78 extra ring points a corner, run outside CI, it reads within 0.088% (0.03 to 0.04% rms), against 0.177% for the bilinear reading of the earlier grid of 4 fine codes (CI time failure note). On the nominal tables in tests/cases the model locks in 55.9 us from every band and tracks +-300 ppm with no error in 10^7 bits (estimate, same jitter), at about 5e5 bits a CPU second.

### 2.3 Front end

The preamp's offset loop filters its outputs through 1.1 Mohm onto 0.8 pF and feeds them back, through an aux pair and a correction pair, into the first stage's loads. The hysteresis bench ramps the core's input at 1 mV/ns both ways, at the preamp's output common mode, and reads the stage's flips inside the extracted core. The frontend bench starts the offset loop 30 mV off its answer at the filter, times its pull-in, then ramps the plates and refers the window centre to the hysteresis input, and runs an .ac of the preamp into the core. It also turns the hysteresis tails off for one .ac and reads the linear stage's signed gain and bandwidth from the core's input to lin_p and lin_n, and its gain on to the summer's output, on the extracted core. Mismatch runs take 30 fixed seeds at tt. Both benches also run at -40 and 105 °C with 1.71 and 1.89 V at every corner (the ends), and rows with the suffix _ends hold them there. The table gives both benches of the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Hysteresis window, nominal devices | 78.8 mV | 78.8 mV | 79.1 mV | 50 to 110 mV |
| Hysteresis window, centre over 30 samples | 68.9 to 88.6 mV, -8.5 to 10.0 mV | | | 50 to 110 mV, within 20 mV |
| Window centre referred to the hysteresis input, preamp in front, over 30 samples | -7.5 to 10.3 mV | | | within 20 mV |
| Preamp gain, bandwidth into the core | 11.1 dB, 2.58 GHz | 11.8 dB, 2.14 GHz | 12.2 dB, 2.97 GHz | at least 10 dB and 2 GHz |
| Offset loop corner, pull-in to 1 mV | 0.43 MHz, 1.78 us | 0.35 MHz, 2.17 us | 0.65 MHz, 1.25 us | at most 1.18 MHz and 5.6 us |

The loop's corner stays a tenth below PRBS7's lowest line (11.8 MHz), and its pull-in a tenth below the model's 56 us lock. Over the 30 samples at tt the preamp's gain spans 9.3 to 12.8 dB, because nbias_cml follows the bias block's own mismatch, and this stands in signoff/pending.

### 2.4 Block benches

The block benches hold the ring over die temperature, the monitor's DAC, the phase detector with late samples and the demultiplexers' timing and current. The ring bench sweeps the die to -40, 27 and 105 °C at each corner's process and supply, and its lock follows the sequencer's search with fine held at code 100, the logic's FINE_HOLD after reset. The table gives the block benches of the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Ring span at the corner's temperature | 496 to 1122 MHz | 378 to 844 MHz | 648 to 1448 MHz | 712 to 788 MHz |
| Ring span, worst of -40, 27 and 105 C | 508 to 1078 MHz | 378 to 844 MHz | 689 to 1336 MHz | 698 to 804 MHz |
| Largest band step | 3.12% | 3.40% | 2.86% | at most 3.5% |
| Fine step | 0.066 to 0.081% | 0.071 to 0.082% | 0.054 to 0.083% | 0.05 to 0.1% |
| integ step, reach | 0.0197%, -0.62/+0.62% | 0.0192%, -0.61/+0.60% | 0.0209%, -0.66/+0.65% | at most 0.02%, at least +-0.6% |
| up and dn steps | +1.00%, -0.99% | +0.97%, -0.97% | +1.06%, -1.04% | 0.8 to 1.2% |
| Drift headroom after a lock at any temperature | 7.7% | 6.5% | 4.2% | at least 0 |
| Highest frequency | 1165 MHz | 872 MHz | 1465 MHz | at most 1600 MHz |
| Quadrature error, duty at the samplers | 0.013 UI, 50.1% | 0.016 UI, 50.8% | 0.011 UI, 50.4% | 0.02 UI, 50 +- 2% |
| Monitor span below and above zero, nonmonotonic steps | | 223 mV, 238 mV, 0 | | at least 180 mV each, 0 (ss) |
| bbpd wrong and lost votes of 18, at -40 and 105 C | 0, 0 | 0, 0 | 0, 0 | 0 |
| bbpd latency | 2.25 ns | 2.31 to 2.32 ns | 2.21 ns | at most two ck0 periods |
| demux setup, hold margin | 136 ps, 90 ps | 75 ps, 108 ps | 181 ps, 74 ps | at least 40 ps |
| demux supply current, worst of five | 0.122 mA | 0.118 mA | 0.126 mA | at most 0.2 mA |

The integ step at ff misses its 0.02% by 0.0009% and stands in signoff/pending. The monitor bench runs at ss only in CI. Its spans were 217 and 232 mV at tt and 214 and 245 mV at ff in runs outside CI, made before the core was drawn. The monitor bench drives the summer alone, from its schematic, at the common modes that the extracted core gives its inputs.

Each block's shortest bench was also run once outside CI at four crossed corners (slow and cold, fast and hot at 1.71 V, and both process corners with the other passives). doc/crossed_corners.rst gives the figures. The model's detector-latency run and the sequencer's frequency state were mended after those runs, and the ring's integ and fine steps, which miss there, are listed in signoff/pending.

### 2.5 Logic

datcor_logic (rtl/, doc/logic.md) lints clean under `verilator --lint-only -Wall`. The sequencer re-acquires on its own after a lost lock. During a re-acquisition a phase time-out with fewer than 256 votes counts as a pause of the far end and returns to the wait for transitions, while band and frequency time-outs, a phase time-out whose votes never balanced and the fourth time-out in a row set the sticky flag. A window of the frequency detector that ends in the cycle in which a state starts a new one is ignored. The fourth exit from locked within 699 us sets lock unstable (CONTROL bit 4). Every enable that crosses into the word domain or leaves the logic is a flop output, which a check of the synthesised netlist in `make logic_test` holds. The table gives the logic benches of the CI run of commit 4023e7b.

| Figure | Value | Limit |
|---|---|---|
| Logic bench failures, cases, time-out flagged | 0, 53, 1 | 0, at least 8, 1 |
| Logic bench listed misses | 1 (lock_unstable_far_end) | |
| Reset test unknown output bits, bits checked | 0, 267948 | 0, at least 32 |

The listed miss is a far end 6000 ppm fast, which since the word domain was pipelined ends in the sticky phase time-out after two exits from locked instead of setting lock unstable. The link is flagged either way, and the same case at 5500 ppm sets lock unstable after four exits. The bench prints the miss and counts it apart, and it stands in signoff/pending.

Each of the sequencer's 30 rules has a patch in tests/rules that removes or reverses it, and `tb/rule_table.sh` applies each to a copy of the project and runs the logic bench and the enable check there. In its run at commit cf37ad6 every rule failed at least one case, except the registered enables, which the model cannot see without gate delays and which the enable check caught. doc/logic.md section 7 gives the table.

The stock OpenROAD flow takes the logic to a routed layout on sky130hd (flow/, `make flow`), with ref_clk at 93.75 MHz, word_clk timed at 200 MHz, the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners and a 5% derate early and late, and each corner is timed alone in OpenSTA on the routed netlist. The checker's error count, its run windows, the margin hits, the fine trim and the word-domain clear are pipelined, and the logic bench decides the same as before with its times one word later (doc/logic.md section 8). In the CI run of commit 4023e7b the slow corner's setup and hold slack were 0.063 and 0.275 ns and the fast corner's 0.862 and 0.118 ns, with the derate read back at 5% and no route or antenna violation, so every flow row is met. The flow took 1079 s on two threads and 28.4 CPU minutes there, against the 8 CPU minutes planned, which stands in signoff/pending as flow_runtime.

Three planted faults of the lane's configuration, each a patch in tests/faults applied by signoff to a copy of the project, are caught in the CI runs of f3bcf86 and 4023e7b: up and dn swapped at the detector's outputs (bbpd bench, and the model bench's latency run stops on it), the vote sign reversed in the logic (logic bench), and band3 and band4 swapped at the ring's pins, which leaves the band table out of order so that the sequencer's search misses some targets (model lock). signoff/pending lists every row and part that is still open, with its reason.

### 2.6 Drawn dual-path core

layout/dualpath_core.py draws the core with gdstk as one cell of 205.7 by 69.6 um (14,322 um2): the 1 pF degeneration capacitor and the hysteresis loads on the left, then the hysteresis stage, the summer and the linear stage, each terminal taken up on metal 2 to one metal 3 track a net. doc/dualpath_core_layout.png shows it. signoff/dualpath_core.toml checks it with Magic DRC (full rules) and the kit's KLayout deck, netgen LVS (43 devices, 8 ports) and Magic's capacitance extraction, and its core bench reads the window at the core's input on the extracted netlist with a fixed 75 uA bias. A planted fault that draws the feedback pair's gates to the wrong outputs is refused by LVS. The table gives the core's configuration in the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DRC errors, LVS | 0, match | | | 0, match |
| Wiring capacitance, extracted | 493 fF | | | |
| Window at the core's input, extracted | 84.4 mV | 83.7 mV | 82.6 mV | 50 to 110 mV |

The extraction gives hys_p and hys_n about 24 fF each against the 5 fF once estimated, so the hysteresis stage's outputs were placed next to the summer.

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

The whole CI run of commit 4023e7b in a fresh clone took 65 minutes on 8 cores and 360 CPU minutes (user and system time of the whole run), against the 30 minutes and 200 CPU minutes aimed at, with every configuration as described above. Its new bench, the logic's flow, took 28.4 CPU minutes of it. In the CI run of commit f3bcf86 (66 minutes, 415 CPU minutes), the six lane runs (three corners and the 150 mVppd case at each) cost 36 to 40 CPU minutes each on the loaded machine, of which about 17 are the block runs that the model bench also makes, 4 to 5 the 44-bit check run and 15 to 18 the lane deck with the extracted core, and the three model benches cost 15 to 17 CPU minutes each. On a machine with 2 cores CI would take well over its 120-minute limit. This stands in signoff/pending as ci_time.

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
