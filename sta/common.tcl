# ---------------------------------------------------------------------------
# common.tcl: the written libraries, a mapped netlist and its SDC
# ---------------------------------------------------------------------------

# paths come from alcurve check sta through the environment
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) == ""} {
        puts "Error: $name is not set"
        exit 1
    }
    return $::env($name)
}

proc read_design {} {
    foreach liberty [setting ALCURVE_LIBERTY] {
        read_liberty $liberty
    }
    read_verilog [setting ALCURVE_NETLIST]
    link_design [setting ALCURVE_TOP]
    read_sdc [setting ALCURVE_SDC]
}
