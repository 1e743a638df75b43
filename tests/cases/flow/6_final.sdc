###############################################################################
# Created by write_sdc
###############################################################################
current_design sicfwd_top
create_clock -name clk -period 8.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_false_path -hold\
    -from [get_clocks {clk}]\
    -to [get_clocks {word_clk_0}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
