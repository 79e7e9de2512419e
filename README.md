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

doc/datasheet.md gives every figure of the last whole signoff run, with its source (model, schematic or extracted layout), its corner and its run, the pending list with its reasons, the CI time by bench and the plots. `make datasheet` writes it from the run's folders, so nothing below repeats its tables. The figures come from the schematic, simulated in ngspice with junction areas and estimated wire loads, except the dual-path core (hysteresis stage, linear stage and summer), which the benches take from its drawn layout as Magic extracts it (capacitance only). A transistor run proves no low error rate: it gives only the count of bits compared. Error counts from the model are estimates, with the jitter they assume.

### 2.1 Transistor lane

The lane bench runs the block runs that its model needs at its corner, lets the logic lock on the model, and hands the band, fine and integ codes that the logic found to the transistor deck. Its ring table holds only the points that the model's lock asks for: the model stops at a code that the table lacks, the bench runs that point and the model starts again, and a second code in one band brings in that band at fine 0, 128 and 255 (13 points at tt against 41 for the full table). A check run of 42 bits on transistors measures the summer eye's centre and the free ring's frequency at those codes, and the ring starts 0.15 UI from that centre, on the side to which the free ring drifts, so only the phase detector can bring it back. A short pilot run of the same deck measures where the start lands, because the detector's flops leave the operating point with up asserted for about 3 ns, and the ring's captured state moves by the difference (lane start failure note). Rows hold the start offset at bit 2 (at least 0.12 UI), the net votes toward the centre over the settling window (at least 8) and the model's eye centre against the transistor's (within 0.1 UI). The bench compares 127 PRBS7 bits after a 64-bit settling window, at the one bit order of the architecture (D0 first in each pair). The deck's largest step is 15 ps, chosen by the study in doc/lane_step.rst, which gives the lane's figures at 10, 15, 20 and 40 ps side by side with ngspice's statistics. The 150 mVppd case starts from the check run's full pulses, and stretch rows print its start and votes.

### 2.2 Model

The model bench measures the blocks at its corner, writes the model's parameter file and runs the bit-by-bit model around the Verilated logic (doc/model.md). The stage runs drive the extracted core from the preamp's output impedance, measured on an unloaded copy with its offset loop held, and the summer's step is fitted as two poles to the whole extracted core (front-end block runs failure note). The lock time is the worst over 34 runs: one at the corner's own reference, one with the target midway between each band and the next at fine's hold code, and one in the top quarter of a band gap. Tracking runs use 10^7 bits each, with 0.3 UIpp of sinusoidal jitter at 1 MHz and 0.02 UI rms of random jitter assumed, and no other noise. The monitor's thresholds are measured only when a margin scan is asked (`make model SCAN=margin`), and the model refuses a scan without them, because neither the lock nor the tracking reads the monitor. Every sampler and the monitor decide against the threshold of their last decision. Each half of the detector's votes acts after its own measured latency.

### 2.3 Front end

The preamp's offset loop filters its outputs through 1.1 Mohm onto 0.8 pF and feeds them back into the first stage's loads. The hysteresis bench ramps the core's input both ways and reads the stage's flips inside the extracted core. The frontend bench starts the offset loop 30 mV off its answer, times its pull-in, refers the window centre to the hysteresis input, runs an .ac of the preamp into the core, and reads the linear stage's signed gain and bandwidth with the hysteresis tails off. Mismatch runs take 30 fixed seeds at tt, and a row holds the preamp's gain over them. Both benches also run at -40 and 105 C with 1.71 and 1.89 V at every corner, and rows with the suffix _ends hold them there. The preamp's first stage carries 1.5 mA so that it keeps 10 dB at ff, 1.71 V and 105 C, and the preamp draws 3.13 mA at tt against the plan's 2.4 mA (preamp current failure note, pending).

### 2.4 Block benches

The ring bench sweeps the die to -40, 27 and 105 C at each corner's process and supply, and reads the band step at both sides of every boundary where band3 and band4 switch the fine and integ diodes, and fine's step at bands 0, 7, 8, 15, 16, 23, 24 and 31. Inside a segment the step moves steadily with band, so the bands between cannot be worse. The integ step at ff misses its 0.02% by 0.0009%, and its row carries out_of_reach with three recorded attempts, because six integ bits leave a 3.3% window between the step and reach bounds against a 7.9% spread over the corners (integ step and reach failure note). The sampler bench drives the four samplers behind the real clock_buffer with their real loads and reads their resolution after an opposite decision, which misses at ss after five recorded attempts (sampler resolution failure note, pending). A deck bench reads each sampler's offset over 30 mismatch samples at tt from both ramps, and another reads every analog block's supply current at tt on the real bias. The monitor bench runs at ss, where the specification holds it, and still drives the summer's schematic (pending real_sources). The bbpd, demux and bias start-up benches run at both temperature ends. Each block's shortest bench was also run outside CI at four crossed corners (doc/crossed_corners.rst).

### 2.5 Logic

datcor_logic (rtl/, doc/logic.md) lints clean under `verilator --lint-only -Wall`. The sequencer re-acquires on its own after a lost lock, and the fourth exit from locked within 699 us sets lock unstable. The logic bench closes its loops around the model on nominal tables, and a reset test in Icarus fails on any unknown output. Each of the sequencer's 30 rules has a patch in tests/rules, which `tb/rule_table.sh` applies to a copy (doc/logic.md section 7). The stock OpenROAD flow takes the logic to a routed layout on sky130hd (flow/, `make flow`) at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners with a 5% derate, each corner timed alone in OpenSTA on the routed netlist.

Five planted faults of the lane's configuration, each a patch in tests/faults applied by signoff to a copy, must be caught in every CI run: up and dn swapped at the detector's outputs (bbpd bench), the vote sign reversed in the logic (logic bench), band3 and band4 swapped at the ring's pins (model lock at the typical corner, model_lock_typical, so that the fault reruns one model bench), the linear stage's inputs swapped in the drawn core and its schematic (linear gain rows), and the bias block without its start-up device (bias start-up row). A sixth patch, the detector's outputs held in the lane, was run once at ss outside CI and is recorded in the lane start failure note.

### 2.6 Drawn dual-path core

layout/dualpath_core.py draws the core with gdstk as one cell of 212.1 by 69.6 um (14,767 um2), doc/dualpath_core_layout.png. signoff/dualpath_core.toml checks it with Magic DRC and the kit's KLayout deck, netgen LVS and Magic's capacitance extraction. Its core bench takes the bias block and the preamp schematics with the offset loop held, drives the plates, and reads the window at the core's input and the smallest plate-shaped pulse that flips the extracted core. A planted fault that draws the feedback pair's gates to the wrong outputs is refused by LVS.

## 3. Set-up

These commands cover normal use:

```
make lane             # transistor lane, codes from the logic on the model (CORNER=tt, ss or ff)
make model            # block runs and the model (CORNER=ss BITS=10000000 PPM=-300 SJ=0.3,1e6 SCAN=margin)
make blocks           # ring, monitor, bbpd, demux, hysteresis and frontend benches at CORNER
make layout           # draw the core, sign it off, then the lane on its extracted netlist (CORNER)
make flow             # the logic through the stock OpenROAD flow, with its timing at both corners
make sizing           # every sizing deck in benches/sizing at CORNER, failing on any simulator error
make test             # every test, then signoff run on each configuration in signoff/
make cost             # CPU and wall time by bench and corner of a whole signoff run (RUN=build/signoff)
make datasheet        # doc/datasheet.md from a whole signoff run (RUN), doc/runs.toml and signoff/pending
make plots            # the PNGs in doc/ and doc/plot_runs.csv from a whole run's lane and model folders
```

`make deps` installs the Debian packages that the build uses (CMake, FFTW, Catch2, nlohmann-json, Verilator, Icarus Verilog, Matplotlib, NumPy, SciPy) and gdstk, which the layout script imports, from PyPI. `make gds` only draws the core into build/gds. `make lint`, `make logic_test`, `make logic_reset` and `make logic_bench` check the logic on its own. `make model-nominal` runs the model on the nominal tables in tests/cases, and `make nominal-params` rewrites that file from its generator. `make channel` runs the channel bench and `make channel-fit` prints the route's ladder values. The margin scan plot needs a model bench at ss with a scan (MODEL_SS), because a whole run's model bench measures no monitor.

The project needs these tools on the PATH: ngspice, Verilator, Icarus Verilog, Magic and netgen (which signoff runs), the SKY130 PDK under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE` for the layout picture, and `signoff`, the sign-off command of this machine. `signoff` judges what the project builds. Only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

CI (`.ci/run`) installs the packages, prints signoff/pending and runs `make test`. The model and lane benches run their block runs in a pool of DATCOR_JOBS ngspice processes (2 under `make test`, 3 by default), because signoff already runs several benches side by side.

The whole CI run of commit 984cb34 in a fresh clone passed (31 stages) in 66.6 minutes on 8 cores and 446.4 CPU minutes (user and system time), against the aim of 45 minutes and 300 CPU minutes; a `make plots` run at the lowest priority shared its second half. The run of commit c1a82ff had taken 115 minutes and 559 CPU minutes. Its six lane runs cost 22 to 26 CPU minutes each (37 to 43 before), its three model benches 11.4 to 11.6 (17 to 19), and its fault reruns 20 CPU minutes (46 and more before), while the new sampler offset bench adds 55 (30 samples). Datasheet section 6 gives the cost of every bench at every corner (`make cost`), and ci_time stands in signoff/pending until the aim is met.

## 4. Files

The table lists the folders.

| Folder | Contents |
|---|---|
| spice/ | one block a file, dualpath_core.spice (the drawn core's three stages), lane.spice (wiring), channel.spice (link model) |
| layout/ | gdstk script of the dual-path core |
| benches/ | model and lane benches (model.py and its decks), ring, monitor, bbpd, sampler, demux, hysteresis, frontend, core, block current, sampler offset and bias start-up benches, logic benches, channel bench, sizing decks and their runner, the crossed corners' configuration (benches/crossed), the cost table, datasheet and plot scripts |
| rtl/ | datcor_logic, one module a file |
| flow/ | the logic's stock OpenROAD flow: run script, configuration, SDC and timing session |
| tb/ | Icarus reset test, PRBS test, logic test script, nominal table writer |
| model/ | C++ measurements, the lane model around the Verilated logic (model/sim), the nominal parameter writer (model/gen), and their tests |
| signoff/ | the lane's and the drawn core's configurations, the locked limits copies, the pending list |
| doc/ | the generated datasheet and its runs file, design review table, logic datasheet, model description, lane time step study, crossed corners, open findings, design failure notes, plots and their run list |
| tests/ | netlist check, test cases, planted faults, the logic's rule patches (tests/rules), the test runner |
