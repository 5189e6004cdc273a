current_design vibsig_ctrl

set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# reset_n is released at any phase of the clock. Only sync1 changes at the release, and sync2
# resolves it, because every other flop's input already equals its reset value then
set_false_path -from [get_ports reset_n]

set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
