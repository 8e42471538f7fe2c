# ---------------------------------------------------------------------------
# read_sdf.tcl: the counter with one written SDF annotated
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
read_design
read_sdf [setting ALCURVE_SDF]

puts "alcurve annotation:"
report_annotated_delay -cell -report_annotated -report_unannotated
puts "alcurve checks:"
report_checks
report_checks -unconstrained -digits 4
puts "alcurve end"
