# ts_logic timing constraints

# Clock
create_clock -name CLK -period 50 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.012 [all_outputs]

# Inputs from the MCU and the comparator latch
set inputs [all_inputs -no_clocks]
set_input_delay -max 10 -clock CLK $inputs
set_input_delay -min 0 -clock CLK $inputs

# Outputs to the level shifters and the MCU
set_output_delay -max 10 -clock CLK [all_outputs]
set_output_delay -min 0 -clock CLK [all_outputs]

# Reset
# RST_N only clears the two-flop synchroniser and drives PD through an inverter, both
# asynchronous by design, so no path from it is timed.
set_false_path -from [get_ports RST_N]
