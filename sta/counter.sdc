# ---------------------------------------------------------------------------
# counter.sdc: clock, input slew and port load of the counter
# ---------------------------------------------------------------------------

# alcurve sdf and alcurve check paths read the last two lines as well, so the
# SDF, OpenSTA and the transistor-level run share one slew and one load
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
