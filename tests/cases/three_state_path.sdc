set_input_transition 0.6 [all_inputs]
set_load 0.05 [all_outputs]
