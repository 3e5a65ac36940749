# ASAP7's SDC is in ps and fF
current_design pll_ctrl

# CLOCKS
create_clock -name reference -period 4000 [get_ports clk]
create_clock -name count -period 1000 [get_ports cnt_clk]

# COUNT CROSSING
# The Gray count reaches the reference domain through two flip-flops. Its bits may skew by less than one count
# period, so the crossing is held to that and its hold check goes.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks count] -to [get_clocks reference]
set_false_path -hold -from [get_clocks count] -to [get_clocks reference]
set_false_path -from [get_clocks reference] -to [get_clocks count]

# RESET AND SYNCHRONISED INPUTS
set_false_path -from [get_ports {rst_n lk coh[*] standby}]

# REGISTER PORT AND CONTROLS
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay 800 -clock reference $register_inputs
set_output_delay 800 -clock reference [all_outputs]
set_input_transition 40 [all_inputs]
set_load 2 [all_outputs]
