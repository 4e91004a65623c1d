# dll_ctrl at 500 MHz; times in ps and loads in fF, as the asap7 libraries
current_design dll_ctrl

set period 2000.0
create_clock -name clk_logic -period $period [get_ports clk_logic]

# pd_a and pd_b are loaded by deser4's word register at the falling clk_logic (58 ps at ss,
# 34 ps at ff), lol_hit by the monitor's collecting flop at the rising edge
set_input_delay -clock clk_logic -clock_fall -max 100.0 [get_ports {pd_a[*] pd_b[*]}]
set_input_delay -clock clk_logic -clock_fall -min 30.0 [get_ports {pd_a[*] pd_b[*]}]
set_input_delay -clock clk_logic -max 100.0 [get_ports lol_hit]
set_input_delay -clock clk_logic -min 15.0 [get_ports lol_hit]

# host register bus
set_input_delay -clock clk_logic -max 400.0 [get_ports {bus_address[*] bus_write_data[*] bus_write}]
set_input_delay -clock clk_logic -min 0.0 [get_ports {bus_address[*] bus_write_data[*] bus_write}]

# rst_n is asynchronous and passes a two-flop synchronizer
set_false_path -from [get_ports rst_n]

# A refresh request must reach pulse_gen within 250 ps of the rising clk_logic, or the next
# slot's precharge window sees it as well. The other outputs are held for many cycles.
set_output_delay -clock clk_logic [expr {$period - 250.0}] [get_ports {refresh_up refresh_dn}]
set_output_delay -clock clk_logic -min 0.0 [get_ports {refresh_up refresh_dn}]
set_output_delay -clock clk_logic 400.0 [get_ports {band[*] preset pump_en frz lock error state[*] bus_read_data[*]}]
set_output_delay -clock clk_logic -min 0.0 [get_ports {band[*] preset pump_en frz lock error state[*] bus_read_data[*]}]
set_load 2.0 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
