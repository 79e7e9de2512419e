# ============================================================================
# config.mk  datcor_logic on the stock flow, sky130hd
# ============================================================================
DATCOR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME     = datcor_logic
export DESIGN_NICKNAME = datcor_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(DATCOR_ROOT)/rtl/*.sv))
export SDC_FILE           = $(DATCOR_ROOT)/flow/datcor_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The generic synthesis keeps its own abc out, because it builds slow ripple
# adders ahead of the flow's adder mapping.
export SYNTH_ARGS = -noabc

# The platform's full- and half-adder cells take 1.0 to 1.2 ns each at the
# slow corner, so even a registered 8-input count misses 5 ns through them.
# Adders are left to abc's gates instead.
export ADDER_MAP_FILE :=

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.55
export TNS_END_PERCENT   = 100
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
