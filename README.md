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

The table gives the figures of the transistor lane at the typical corner (tt, 1.8 V, 27 °C). They come from the schematic, simulated in ngspice with junction areas and estimated wire loads, by the lane bench of `signoff run signoff/datcor.toml` (the same run as `make lane`). A transistor run proves no low error rate: it gives the count of bits compared.

RESULTS_TABLE

The other corners, the model, the logic, the block benches and the layout are not built yet. signoff/pending lists every row that is open, with its reason.

## 3. Set-up

Two commands cover normal use:

```
make lane             # transistor lane at the typical corner (CORNER=ss or ff for the others)
make test             # every test, then signoff run on each configuration in signoff/
```

`make deps` installs the Debian packages that the build uses (CMake, FFTW, Catch2, nlohmann-json, Matplotlib, NumPy, SciPy). `make channel` runs the channel bench, `make channel-fit` prints the route's ladder values, and `make plots` redraws doc/channel_loss.png.

The project needs these tools on the PATH: ngspice, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` judges what the project builds. Only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

CI (`.ci/run`) installs the packages, prints signoff/pending and runs `make test`. CI_TIME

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
