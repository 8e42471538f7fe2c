# ---------------------------------------------------------------------------
# power.tcl: report_power of the counter with the activities of its VCD
# ---------------------------------------------------------------------------

# alcurve check power gives the library, the netlist, the SDC that its
# ngspice run read, the VCD of its Icarus run and the VCD scope of the design.
source [file join [file dirname [info script]] common.tcl]
foreach liberty [setting ALCURVE_LIBERTY] {
    read_liberty $liberty
}
read_verilog [setting ALCURVE_NETLIST]
link_design [setting ALCURVE_TOP]
read_sdc [setting ALCURVE_SDC]
read_vcd -scope [setting ALCURVE_SCOPE] [setting ALCURVE_VCD]

puts "alcurve annotation:"
report_activity_annotation -report_unannotated
puts "alcurve power:"
report_power -digits 6
puts "alcurve instances:"
report_power -instances [get_cells *] -digits 6
puts "alcurve end"
