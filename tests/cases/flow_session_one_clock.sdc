create_clock -name word_clk -period 5.0000 [get_ports {word_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
