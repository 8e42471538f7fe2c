# ---------------------------------------------------------------------------
# limits.tcl: max slew and max capacitance checks on limits.v
# ---------------------------------------------------------------------------

foreach name {ALCURVE_LIB ALCURVE_SLEW ALCURVE_LOAD} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}
set here [file dirname [file normalize [info script]]]

# design
read_liberty $::env(ALCURVE_LIB)
read_verilog [file join $here limits.v]
link_design limits
read_sdc [file join $here limits.sdc]

# worst pin of each check, then every violator
puts "alcurve worst"
report_check_types -max_slew -max_capacitance -digits 7
puts "alcurve violators"
report_check_types -max_slew -max_capacitance -violators -digits 7
puts "alcurve end"
