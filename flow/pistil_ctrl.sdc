# ==============================================================================
# pistil_ctrl.sdc -- 4 MHz clock and pin budgets
# ==============================================================================

current_design pistil_ctrl

# clock
set clock_period 250.0
create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# pins
set inputs  [get_ports {RST_N SLEEP CMP}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_load 0.010 $outputs

# a fifth of the period outside the block each way
set_input_delay  -clock clk -max 50.0 $inputs
set_input_delay  -clock clk -min 0.0  $inputs
set_output_delay -clock clk -max 50.0 $outputs
set_output_delay -clock clk -min 0.0  $outputs

# electrical
set_max_fanout 8 [current_design]
