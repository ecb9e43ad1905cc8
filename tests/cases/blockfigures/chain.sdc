# Three-bit carry chain for the block figures check

create_clock -name data -period 4.0
set_input_delay 0 -clock data [all_inputs]
set_output_delay 0 -clock data [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
