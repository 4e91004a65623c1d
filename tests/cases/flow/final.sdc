###############################################################################
# Created by write_sdc
###############################################################################
current_design dll_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_logic -period 2000.0000 [get_ports {clk_logic}]
set_propagated_clock [get_clocks {clk_logic}]
set_load -pin_load 2.0000 [get_ports {refresh_up}]
set_false_path\
    -from [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
