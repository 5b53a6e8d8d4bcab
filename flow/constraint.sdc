# ----------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the gain code logic
# ----------------------------------------------------------------------------
current_design gain_code

# clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Pad budgets count from the clock at the CLK pin, because the pads of CLK
# and the data share the board's timing. RSTN is held to the same budget, so
# its release is timed against the clock (recovery and removal).
set data_inputs [all_inputs -no_clocks]
set_input_delay  -max 8.0 -clock clk $data_inputs
set_input_delay  -min 1.0 -clock clk $data_inputs
set_output_delay -max 8.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
