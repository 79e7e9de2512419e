# ============================================================================
# Makefile  DATCOR build, benches and tests
# ============================================================================
CORNER ?= tt
BUILD  := build
JOBS   := $(shell nproc)

APT_PACKAGES := cmake g++ make pkg-config libfftw3-dev catch2 nlohmann-json3-dev \
                python3-matplotlib python3-numpy python3-scipy

.PHONY: deps build unit lane channel channel-fit plots test clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
deps:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES)

build:
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/model -j $(JOBS)

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
unit: build
	ctest --test-dir $(BUILD)/model --output-on-failure

lane: build
	signoff sim signoff/datcor.toml lane --corner $(CORNER)

channel: build
	DATCOR_BIN=$(CURDIR)/$(BUILD)/model bash benches/channel.sh $(BUILD)/channel

channel-fit:
	/usr/bin/python3 benches/channel_fit.py

LANE_RUN ?= $(BUILD)/signoff/datcor/spec/lane/tt/lane

plots: channel
	/usr/bin/python3 benches/plot_channel.py $(BUILD)/channel doc/channel_loss.png
	/usr/bin/python3 benches/plot_lane.py $(LANE_RUN) doc/lane_eye_tt.png

# ----------------------------------------------------------------------------
# Everything CI runs
# ----------------------------------------------------------------------------
test:
	bash tests/run.sh

clean:
	rm -rf $(BUILD)
