# ----------------------------------------------------------------------------
# block.sdc    constraints of the uvring test block
# ----------------------------------------------------------------------------

create_clock -name clock -period 10.0 [get_ports clock]
set_input_transition 0.1 [get_ports {clock shift_in}]
set_input_delay 2.0 -clock clock [get_ports shift_in]

# outputs are timed against the clock that drives every chain
set_output_delay 2.0 -clock clock [all_outputs]
set_load 0.01 [all_outputs]
