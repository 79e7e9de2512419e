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

The figures below come from the schematic, simulated in ngspice with junction areas and estimated wire loads. Each table names its run: the whole `signoff run signoff/datcor.toml` of commit 2ff2e10 in a fresh clone (called the CI run below), or a `signoff sim` of one bench while the blocks were designed. A transistor run proves no low error rate: it gives only the count of bits compared. Error counts from the model are estimates, with the jitter they assume.

### 2.1 Transistor lane

The lane bench first runs the block runs of the model bench at its corner, lets the logic lock on the model, and hands the band, fine and integ codes that the logic found to the transistor deck. The ring starts 0.15 UI away from the eye centre that the model predicts, on the side from which the free ring drifts away, so only the phase detector can bring it back. The bench compares 127 PRBS7 bits after a 64-bit settling window, at the one bit order of the architecture (D0 first in each pair). The table gives the lane at the three corners.

The lane of the CI run stopped at every corner before its transistor deck: the model locked with integ at 31, and the lane bench could not read an integ code below the ring table's measured codes (32 and 63), which the model itself extrapolates. The bench now reads such a code as the model does (commit 443f6a7). The ss column comes from one run of that lane bench on the committed blocks, outside signoff, with the CI run's header and netlist of ss. The tt column comes from one `signoff sim` of the lane bench on the blocks as they stood before the ring's last integ change. The lane with the committed blocks has not completed at tt or ff yet, nor the stretch case at ss and ff.

| Figure | tt | ss | Limit |
|---|---|---|---|
| Errors / compared PRBS7 bits | 0 / 127 | 0 / 127 | 0 errors, at least 127 bits |
| Summer eye width, height | 0.891 UI, 457 mVppd | 0.828 UI, 516 mVppd | at least 0.55 UI and 150 mVppd (ss) |
| Model eye width against transistors | 0% | 1.9% | within 20% (tt) |
| Energy of the analog lane with clock buffers | 10.0 pJ/bit (8.34 mA) | 9.4 pJ/bit | at most 40 pJ/bit (tt) |
| Codes from the logic on the model (band, fine, integ) | 15, 126, 32 | 30, 104, 31 | |
| Ring at those codes against the model's table | -0.079% | 0.084% | within 0.1% |
| Phase error at the start (bit 2), at the first compared bit | 0.082 UI, 0.029 UI | -0.239 UI, -0.023 UI | first compared within 0.1 UI |
| up and dn votes over the settling window | 15, 6 | 2, 19 | |
| Quadrature error, duty cycle at the samplers | 0.016 UI, 50.1% | 0.019 UI, 50.7% | at most 0.02 UI, 50 +- 2% |
| Errors at 150 mVppd plate pulses | 0 / 127 (driver 0.471 Vppd) | not run | stretch |

The previous lane, which picked its codes from its own ring tables, compared 127 bits without error at tt, ss and ff and at 150 mVppd plate pulses at every corner.

### 2.2 Model

The model bench measures the blocks at its corner, writes the model's parameter file and runs the bit-by-bit model around the Verilated logic. The lock time is the worst over 33 runs, in which each band in turn holds the target and one run puts the target in the top quarter of a band gap. Tracking runs use 10^7 bits each, with 0.3 UIpp of sinusoidal jitter at 1 MHz and 0.02 UI rms of random jitter assumed, and no other noise. The table gives the model bench of the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock time, worst of 33 runs (failures) | 78.2 us (0) | 78.2 us (0) | 78.2 us (0) | at most 100 us |
| Errors in 10^7 bits at +300 ppm, -300 ppm (estimate) | 0, 0 | 0, 0 | 0, 0 | 0 |
| Jitter tolerance at 1 MHz (estimate, 10^6 bits a step) | 4.6 UIpp | 4.5 UIpp | 4.7 UIpp | at least 0.5 UIpp (stretch) |
| Model summer eye width, height | 0.891 UI, 491 mV | 0.844 UI, 597 mV | 0.906 UI, 410 mV | |
| Codes found (band, fine, integ) | 15, 127, 31 | 30, 104, 31 | 2, 119, 31 | |

On the nominal tables in tests/cases the model locks in 55.9 us from every band and tracks +-300 ppm with no error in 10^7 bits (estimate, same jitter), at about 5e5 bits a CPU second.

### 2.3 Block benches

The block benches hold the ring over die temperature, the monitor's DAC, the phase detector with late samples and the demultiplexers' timing. The ring bench sweeps the die to -40, 27 and 105 °C at each corner's process and supply, and its lock follows the sequencer's search with fine held at code 100.

The table gives the block benches of the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Ring span at the corner's temperature | 497 to 1122 MHz | 379 to 844 MHz | 649 to 1449 MHz | 712 to 788 MHz |
| Ring span, worst of -40, 27 and 105 C | 509 to 1078 MHz | 379 to 844 MHz | 690 to 1336 MHz | 698 to 804 MHz |
| Largest band step | 3.10% | 3.40% | 2.86% | at most 3.5% |
| Fine step | 0.066 to 0.081% | 0.071 to 0.082% | 0.054 to 0.083% | 0.05 to 0.1% |
| integ step, reach | 0.0199%, -0.63/+0.62% | 0.0193%, -0.61/+0.60% | 0.0209%, -0.66/+0.65% | at most 0.02%, at least +-0.6% |
| Drift headroom after a lock at any temperature | 7.7% | 6.5% | 4.1% | at least 0 |
| Highest frequency | 1165 MHz | 872 MHz | 1465 MHz | at most 1600 MHz |
| Quadrature error, duty at the samplers | 0.013 UI, 50.1% | 0.016 UI, 50.8% | 0.011 UI, 50.4% | 0.02 UI, 50 +- 2% |
| Monitor span below and above zero, nonmonotonic steps | | 222 mV, 236 mV, 0 | | at least 180 mV each, 0 (ss) |
| bbpd wrong and lost votes of 18, at -40 and 105 C | 0, 0 | 0, 0 | 0, 0 | 0 |
| bbpd latency | 2.25 ns | 2.31 to 2.32 ns | 2.21 ns | at most two ck0 periods |
| demux setup, hold margin | 136 ps, 90 ps | 75 ps, 108 ps | 181 ps, 74 ps | at least 40 ps |

The integ step at ff misses its 0.02% by 0.0009% and stands in signoff/pending. The monitor bench runs at ss only in CI. Its spans were 217 and 232 mV at tt and 214 and 245 mV at ff in runs outside CI.

### 2.4 Logic

datcor_logic (rtl/, doc/logic.md) lints clean under `verilator --lint-only -Wall`. The Icarus reset test found no unknown output bit, and the logic bench around the model on nominal tables ran its cases with no failure, including the reference outside every band, which ends in a flagged time-out.

| Figure | Value | Limit |
|---|---|---|
| Logic bench failures, cases, time-out flagged | 0, 26, 1 | 0, at least 8, 1 |
| Reset test unknown output bits, bits checked | 0, 267948 | 0, at least 32 |

signoff/pending lists every row and part that is still open, with its reason. The open rows are the hysteresis and frontend benches with their mismatch runs, the logic's OpenROAD flow, the integ step at ff, and the circuit fault that must move a model row.

## 3. Set-up

These commands cover normal use:

```
make lane             # transistor lane, codes from the logic on the model (CORNER=tt, ss or ff)
make model            # block runs and the model (CORNER=ss BITS=10000000 PPM=-300 SJ=0.3,1e6 SCAN=margin)
make blocks           # ring, monitor, bbpd and demux benches at CORNER
make test             # every test, then signoff run on each configuration in signoff/
```

`make deps` installs the Debian packages that the build uses (CMake, FFTW, Catch2, nlohmann-json, Verilator, Icarus Verilog, Matplotlib, NumPy, SciPy). `make lint`, `make logic_test`, `make logic_reset` and `make logic_bench` check the logic on its own. `make model-nominal` runs the model on the nominal tables in tests/cases, and `make nominal-params` rewrites that file from its generator. `make channel` runs the channel bench, `make channel-fit` prints the route's ladder values, and `make plots` redraws doc/channel_loss.png and doc/lane_eye_tt.png from the typical lane run of the last `make test`.

The project needs these tools on the PATH: ngspice, Verilator, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` judges what the project builds. Only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

CI (`.ci/run`) installs the packages, prints signoff/pending and runs `make test`. A whole CI run of commit 2ff2e10 in a fresh clone took 67 minutes on 8 cores (398 CPU minutes), far over the 30 minutes aimed at, although its lane benches stopped before their transistor decks (see 2.1). A whole run with the lanes' decks will take about 20 minutes longer. The ring bench costs about 25 CPU minutes a corner, the monitor bench 11 to 15, and each model and lane run redoes the block runs with about 17 CPU minutes of ring tables, so a machine with 2 cores would pass CI's 120-minute limit. This stands in signoff/pending as ci_time.

## 4. Files

The table lists the folders.

| Folder | Contents |
|---|---|
| spice/ | one block a file, lane.spice (wiring), channel.spice (link model) |
| benches/ | model and lane benches (model.py and its decks), ring, monitor, bbpd and demux benches, logic benches, channel bench, sizing decks |
| rtl/ | datcor_logic, one module a file |
| tb/ | Icarus reset test, PRBS test, logic test script, nominal table writer |
| model/ | C++ measurements, the lane model around the Verilated logic (model/sim), the nominal parameter writer (model/gen), and their tests |
| signoff/ | configuration, the locked limits copies, the pending list |
| doc/ | design review table, logic datasheet, model description, open findings, design failure notes, plots |
| tests/ | netlist check, test cases, planted faults, the test runner |
