# ============================================================================
# Makefile  DATCOR build, benches and tests
# ============================================================================
CORNER ?= tt
BUILD  := build
JOBS   := $(shell nproc)
CONFIG := signoff/datcor.toml

BITS ?= 10000000
PPM  ?= 300
SJ   ?= 0.3,1e6
SCAN ?=

APT_PACKAGES := cmake g++ make pkg-config libfftw3-dev catch2 nlohmann-json3-dev verilator iverilog \
                python3-matplotlib python3-numpy python3-scipy libjemalloc2

# layout/dualpath_core.py imports gdstk, which Debian does not package
PYTHON_PACKAGES := gdstk==1.0.2

.PHONY: deps build unit lint logic_test logic_reset logic_bench flow blocks ring monitor bbpd demux \
        model model-nominal nominal-params lane channel channel-fit plots cost datasheet sizing test clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
deps:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES)
	python3 -m pip install -q $(PYTHON_PACKAGES)

build:
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/model -j $(JOBS)

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
lint:
	verilator --lint-only -Wall -Irtl rtl/*.sv --top-module datcor_logic

logic_test:
	bash tb/test_logic.sh $(BUILD)/logic/test

logic_reset:
	bash benches/logic_reset.sh $(BUILD)/logic/reset

logic_bench:
	bash benches/logic_bench.sh $(BUILD)/logic/bench

# stock OpenROAD flow, NUM_CORES threads (1 unless given)
flow:
	bash benches/flow.sh $(BUILD)/flow

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
unit: build
	ctest --test-dir $(BUILD)/model --output-on-failure

blocks: ring monitor bbpd demux hysteresis frontend

ring monitor bbpd demux hysteresis frontend:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

model: build
	DATCOR_MODEL_ARGS="--bits $(BITS) --ppm $(PPM) --sj $(SJ) $(if $(SCAN),--scan $(SCAN))" \
	  signoff sim $(CONFIG) model --corner $(CORNER)

model-nominal: build
	$(BUILD)/model/datcor_model --params tests/cases/model_nominal.json --mode all \
	  --bits $(BITS) --ppm $(PPM) --sj $(SJ) $(if $(SCAN),--scan $(SCAN))

nominal-params: build
	$(BUILD)/model/model_nominal tests/cases/model_nominal.json

lane: build
	signoff sim $(CONFIG) lane --corner $(CORNER)

channel: build
	DATCOR_BIN=$(CURDIR)/$(BUILD)/model bash benches/channel.sh $(BUILD)/channel

channel-fit:
	/usr/bin/python3 benches/channel_fit.py

# plot inputs: a whole signoff run, or single run folders named here
SIGNOFF_RUN ?= $(BUILD)/signoff/datcor/spec
LANE_TT     ?= $(SIGNOFF_RUN)/lane/tt/lane
LANE_SS     ?= $(SIGNOFF_RUN)/lane/ss/lane
LANE_FF     ?= $(SIGNOFF_RUN)/lane/ff/lane
MODEL_SS    ?= $(SIGNOFF_RUN)/model/ss
MODEL_TT    ?= $(SIGNOFF_RUN)/model/tt
PLOT_RUN    ?= $(BUILD)/plots
PLOT_RUNS   := doc/plot_runs.csv

# Inputs are checked before the channel bench and the model runs start.
plots: build gds
	@for input in $(LANE_TT)/lane_wave $(LANE_SS)/lane_wave $(LANE_FF)/lane_wave \
	    $(MODEL_SS)/params.json $(MODEL_TT)/params.json; do \
	  test -f $$input || { echo "plots: $$input is missing"; exit 1; }; done
	$(MAKE) channel
	rm -f $(PLOT_RUNS)
	/usr/bin/python3 benches/plot_channel.py $(BUILD)/channel doc/channel_loss.png
	/usr/bin/python3 benches/plot_runs.py $(PLOT_RUNS) channel_loss.png schematic none $(BUILD)/channel \
	  "Insertion loss of the package route model, one side between 50 ohm ports, from the channel bench's AC run"
	/usr/bin/python3 benches/plot_lane.py $(LANE_TT) tt doc/lane_eye_tt.png $(PLOT_RUNS)
	/usr/bin/python3 benches/plot_lane.py $(LANE_SS) ss doc/lane_eye_ss.png $(PLOT_RUNS)
	/usr/bin/python3 benches/plot_lane.py $(LANE_FF) ff doc/lane_eye_ff.png $(PLOT_RUNS)
	/usr/bin/python3 benches/plot_model.py $(MODEL_SS) $(MODEL_TT) $(PLOT_RUN) doc $(PLOT_RUNS)
	$(PYTHON_EXE) doc/plot_core_layout.py
	/usr/bin/python3 benches/plot_runs.py $(PLOT_RUNS) dualpath_core_layout.png layout none build/gds/dualpath_core.gds \
	  "Drawn dual-path core (hysteresis, linear stage and summer) as one cell, all drawn layers"

# ----------------------------------------------------------------------------
# Sizing decks
# ----------------------------------------------------------------------------
# one deck at a time, each in build/sizing/CORNER/DECK; DECKS picks some
DECKS ?=

sizing:
	python3 benches/sizing_runs.py --corner $(CORNER) --out $(BUILD)/sizing $(DECKS)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
.PHONY: gds layout

gds:
	python3 layout/dualpath_core.py

# draw, sign off the drawn core, then the lane on its extracted netlist
layout: gds build
	signoff run signoff/dualpath_core.toml
	signoff sim $(CONFIG) lane --corner $(CORNER)

# ----------------------------------------------------------------------------
# Records of a whole signoff run
# ----------------------------------------------------------------------------
RUN       ?= $(BUILD)/signoff
COST_ARGS ?=

# a run made before every command bench printed its CPU needs COST_ARGS=--unprinted
cost:
	python3 benches/run_cost.py $(COST_ARGS) $(RUN)/datcor $(RUN)/dualpath_core

datasheet:
	python3 benches/datasheet.py --run $(RUN) --runs doc/runs.toml --out doc/datasheet.md

# ----------------------------------------------------------------------------
# Everything CI runs
# ----------------------------------------------------------------------------
test:
	bash tests/run.sh

clean:
	rm -rf $(BUILD)
