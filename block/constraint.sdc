current_design island_a

# The island has no clock in stage A, so a virtual one times its paths.
create_clock -name island -period 10
set_input_delay 2 -clock island [all_inputs]
set_output_delay 2 -clock island [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
