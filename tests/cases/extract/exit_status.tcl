# ---------------------------------------------------------------------------
# exit_status.tcl: a Magic run that fails with status 2
# ---------------------------------------------------------------------------

puts stderr "exit_status.tcl: failing on purpose"
exit 2
