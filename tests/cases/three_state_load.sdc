set_input_transition 0.05 [all_inputs]
set_load 0.002 [all_outputs]
