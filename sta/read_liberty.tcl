# ---------------------------------------------------------------------------
# read_liberty.tcl: OpenSTA reads one Liberty file
# ---------------------------------------------------------------------------

# The sta command line takes only the script, so the path comes from the environment.
if {![info exists ::env(ALCURVE_LIB)]} {
  puts "Error: ALCURVE_LIB is not set"
  exit 1
}
set liberty $::env(ALCURVE_LIB)
if {![file readable $liberty]} {
  puts "Error: cannot read $liberty"
  exit 1
}

# library load
if {[catch {read_liberty $liberty} message]} {
  if {![string match "Error*" $message]} {
    set message "Error: $message"
  }
  puts $message
  exit 1
}
puts "read_liberty done"
