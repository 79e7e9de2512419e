# ============================================================================
# datcor_logic.sdc  clocks, crossings and ports of datcor_logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
set ref_period  10.667
set word_period 5.0

create_clock -name ref_clk  -period $ref_period  [get_ports ref_clk]
create_clock -name word_clk -period $word_period [get_ports word_clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Every crossing is a Gray count, a two-flop synchroniser or data held still
# by a toggle handshake. Each is bounded by one word period without clock
# latency, so the Gray count moves by at most one code within the sampling
# window, and has no hold check.
set_max_delay $word_period -ignore_clock_latency -from [get_clocks ref_clk]  -to [get_clocks word_clk]
set_max_delay $word_period -ignore_clock_latency -from [get_clocks word_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk]  -to [get_clocks word_clk]
set_false_path -hold -from [get_clocks word_clk] -to [get_clocks ref_clk]

# rst_n only reaches the reset synchronisers, which release it in each
# domain, so recovery and removal are timed from their outputs instead.
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Port drive and load
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Demux streams
# ----------------------------------------------------------------------------
# The demux changes a quarter word period after each word_clk edge, give or
# take a quarter of a nanosecond, and each byte is taken on both edges.
set stream_ports [get_ports {rx_data[*] rx_edge[*] rx_mon[*]}]
set stream_max   [expr {$word_period / 4 + 0.25}]
set stream_min   [expr {$word_period / 4 - 0.25}]

set_input_delay -clock word_clk -max $stream_max $stream_ports
set_input_delay -clock word_clk -min $stream_min $stream_ports
set_input_delay -clock word_clk -clock_fall -add_delay -max $stream_max $stream_ports
set_input_delay -clock word_clk -clock_fall -add_delay -min $stream_min $stream_ports

# ----------------------------------------------------------------------------
# Word-domain outputs
# ----------------------------------------------------------------------------
set word_outputs [get_ports {rx_word[*] rx_valid}]
set_output_delay -clock word_clk -max 1.0 $word_outputs
set_output_delay -clock word_clk -min 0.0 $word_outputs

# ----------------------------------------------------------------------------
# Register port and status
# ----------------------------------------------------------------------------
set register_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set register_outputs [get_ports {reg_rdata[*] lock timeout}]
set_input_delay  -clock ref_clk -max 2.0 $register_inputs
set_input_delay  -clock ref_clk -min 0.5 $register_inputs
set_output_delay -clock ref_clk -max 2.0 $register_outputs
set_output_delay -clock ref_clk -min 0.0 $register_outputs

# ----------------------------------------------------------------------------
# Ring, detector and monitor codes
# ----------------------------------------------------------------------------
# These drive DACs and the detector enable, which no clock captures. They are
# bounded by one word period from their registers' clock pins, latency
# included, and have no hold check.
set code_outputs [get_ports {band[*] fine[*] pd_en mon_code[*] integ[*]}]
set_max_delay $word_period -to $code_outputs
set_false_path -hold -to $code_outputs
