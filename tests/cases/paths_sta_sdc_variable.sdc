# A load through a Tcl variable instead of a number.
set_input_transition 0.1 [all_inputs]
set_load $load [all_outputs]
