# One inverter timed against a virtual clock
create_clock -name virtual_clock -period 5.0
set_input_delay 1.0 -clock virtual_clock [all_inputs]
set_output_delay 1.0 -clock virtual_clock [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.015 [all_outputs]
