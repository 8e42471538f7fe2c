# ---------------------------------------------------------------------------
# limits.sdc: input slew and port load from the test
# ---------------------------------------------------------------------------

set_input_transition $::env(ALCURVE_SLEW) [get_ports a]
set_load $::env(ALCURVE_LOAD) [get_ports y]
