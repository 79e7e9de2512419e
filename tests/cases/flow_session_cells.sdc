create_clock -name ref_clk -period 10.6670 [get_ports {ref_clk}]
create_clock -name word_clk -period 5.0000 [get_ports {word_clk}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
