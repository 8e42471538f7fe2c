# ---------------------------------------------------------------------------
# shift_pair.sdc: clock, input slew and port load of shift_pair
# ---------------------------------------------------------------------------

create_clock -name clock -period 8 [get_ports clock]
set_propagated_clock [all_clocks]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
