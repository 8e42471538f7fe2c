# ---------------------------------------------------------------------------
# paths.tcl: arrivals of the paths that alcurve check paths asks for
# ---------------------------------------------------------------------------

# Each request line is NAME LAUNCH LAUNCH_EDGE ENDPOINT ENDPOINT_EDGE. A
# launch of "-" asks for the worst arrival at the endpoint edge from any
# start. No setup arc is written yet, so every path is unconstrained.
source [file join [file dirname [info script]] common.tcl]
read_design
if {[setting ALCURVE_CALCULATION] == "sdf"} {
    read_sdf [setting ALCURVE_SDF]
}

proc endpoint {name} {
    set pins [get_pins -quiet $name]
    if {[llength $pins] == 1} {
        return $pins
    }
    return [get_ports $name]
}

set requests [open [setting ALCURVE_PATHS] r]
while {[gets $requests line] >= 0} {
    if {[string trim $line] == ""} {
        continue
    }
    lassign $line name launch launch_edge to to_edge
    puts "alcurve path: $name"
    if {$launch == "-"} {
        report_checks -unconstrained -path_delay max -${to_edge}_to [endpoint $to] -digits 4
    } else {
        report_checks -unconstrained -path_delay max -${launch_edge}_through [get_pins $launch] \
            -${to_edge}_to [endpoint $to] -digits 4
    }
}
close $requests
puts "alcurve end"
