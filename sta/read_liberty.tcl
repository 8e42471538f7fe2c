# ---------------------------------------------------------------------------
# read_liberty.tcl: one written Liberty file alone
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
foreach liberty [setting ALCURVE_LIBERTY] {
    read_liberty $liberty
}
puts "alcurve end"
