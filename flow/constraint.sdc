# Self-test timing constraints

current_design self_test

# Clock
create_clock -name CLK -period 3.906 [get_ports CLK]
set_clock_uncertainty -setup 0.05 [get_clocks CLK]
set_clock_uncertainty -hold 0.02 [get_clocks CLK]
set_clock_transition 0.1 [get_clocks CLK]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# BIT from the quantizer
# BIT is launched at the rising edge of CLK at the pin and sampled at the falling edge.
set_input_delay -clock CLK -max 1.6 [get_ports BIT]
set_input_delay -clock CLK -min 0.3 [get_ports BIT]

# TEST is asynchronous
# Its release is resynchronised, so it only needs to reach the synchroniser within a period.
set_input_delay -clock CLK 0 [get_ports TEST]
set_max_delay 3.906 -from [get_ports TEST] -ignore_clock_latency
set_false_path -hold -from [get_ports TEST]

# Results to the next stage
set_output_delay -clock CLK -max 1.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
