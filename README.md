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

The table gives the figures of the transistor lane at the typical corner (tt, 1.8 V, 27 °C), from the lane bench of the CI run of `signoff run signoff/datcor.toml` (the same bench that `make lane` runs). They come from the schematic, simulated in ngspice with junction areas and estimated wire loads. The ring starts from codes that the bench picks from its own measured band and fine tables (band 17, fine 16, integ 32), and from a captured state that puts ck0 on the summer eye centre. A transistor run proves no low error rate: it gives only the count of bits compared.

| Figure | tt | Limit |
|---|---|---|
| Errors in the compared PRBS7 bits at 1.5 Gb/s | 0 | 0 |
| Compared bits, after a 64-bit settling window | 127 | at least 127 |
| Summer eye width | 0.89 UI | at least 0.55 UI (ss) |
| Summer eye height | 457 mVppd | at least 150 mVppd (ss) |
| Energy of the analog lane with clock buffers | 9.7 pJ/bit (8.09 mA) | at most 40 pJ/bit |
| Phase error at the first compared bit | -0.014 UI | |
| Phase error at the start (bit 2) | 0.015 UI | within 0.15 UI |
| Ring error at the chosen codes against the table | 0.003% | within 0.1% |
| Quadrature error at the samplers | 0.010 UI | at most 0.02 UI |
| Duty cycle at the samplers | 50.1% | 50 ± 2% |
| Plate pulse | 255 mVppd | |

The same run simulates the lane at the other two corners, and again with the driver scaled for plate pulses of 150 mVppd (the stretch case). The table gives those figures, also from the schematic.

| Figure | tt | ss (1.71 V, 105 °C) | ff (1.89 V, -40 °C) |
|---|---|---|---|
| Errors / compared bits | 0 / 127 | 0 / 127 | 0 / 127 |
| Summer eye width | 0.89 UI | 0.83 UI | 0.92 UI |
| Summer eye height | 457 mVppd | 534 mVppd | 393 mVppd |
| Energy | 9.7 pJ/bit | 9.2 pJ/bit | 10.4 pJ/bit |
| Ring codes (band, fine) | 17, 16 | 25, 22 | 10, 18 |
| Quadrature error, duty | 0.010 UI, 50.1% | 0.012 UI, 50.8% | 0.009 UI, 50.4% |
| Errors / compared bits at 150 mVppd plate pulses | 0 / 127 | 0 / 127 | 0 / 127 |

The model, the logic, the block benches and the layout are not built yet, and the lane's codes do not come from the logic on the model yet. signoff/pending lists every row and part that is open, with its reason. At fixed codes the ring's frequency rises by about 0.19% per kelvin at tt (doc/failures/ring_temperature.rst), which a locked link cannot follow yet.

## 3. Set-up

Two commands cover normal use:

```
make lane             # transistor lane at the typical corner (CORNER=ss or ff for the others)
make test             # every test, then signoff run on each configuration in signoff/
```

`make deps` installs the Debian packages that the build uses (CMake, FFTW, Catch2, nlohmann-json, Matplotlib, NumPy, SciPy). `make channel` runs the channel bench (3.00 dB at 750 MHz, pulse within 0.02% of the peak of the inverse FFT of S21), `make channel-fit` prints the route's ladder values, and `make plots` redraws doc/channel_loss.png and doc/lane_eye_tt.png (the summer eye and the phase detector's output in the typical lane run of the last `make test`).

The project needs these tools on the PATH: ngspice, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` judges what the project builds. Only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

CI (`.ci/run`) installs the packages, prints signoff/pending and runs `make test`. A whole CI run took 28 minutes on 8 cores (146 CPU minutes), almost all of it in the six lane runs, which signoff runs side by side. Each lane run costs about 15 CPU minutes: the ring search (about 18 short ring runs), a 54-bit check run and the 219-bit lane run of 1099 transistors. This is more than the 10 CPU minutes a corner budgeted for the lane bench, and a machine with 2 cores will take about 75 minutes.

## 4. Files

The table lists the folders.

| Folder | Contents |
|---|---|
| spice/ | one block a file, lane.spice (wiring), channel.spice (link model) |
| benches/ | lane bench (lane.py and its decks), channel bench, sizing decks |
| model/ | C++ measurements and their tests |
| signoff/ | configuration, the locked limits copy, the pending list |
| doc/ | design review table, design notes, plots |
| tests/ | netlist check, test cases, the test runner |
