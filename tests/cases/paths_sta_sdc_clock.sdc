# A create_clock line beside the two values.
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
create_clock -name clk -period 1
