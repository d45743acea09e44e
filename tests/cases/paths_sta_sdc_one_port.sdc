# The input transition on one port instead of all inputs.
set_input_transition 0.1 [get_ports a]
set_load 0.005 [all_outputs]
