# ---------------------------------------------------------------------------
# sdf_vs_dcalc.tcl: OpenSTA's own delay of every instance arc
# ---------------------------------------------------------------------------

# OpenSTA times the netlist with the written library and no SDF; alcurve
# check sta holds each SDF IOPATH against these delays.
source [file join [file dirname [info script]] common.tcl]
read_design

foreach cell [get_cells *] {
    set instance [get_full_name $cell]
    foreach to [get_pins -of_objects $cell] {
        if {[get_property $to direction] != "output"} {
            continue
        }
        foreach from [get_pins -of_objects $cell] {
            if {[get_property $from direction] != "input"} {
                continue
            }
            if {[llength [get_timing_edges -from $from -to $to]] == 0} {
                continue
            }
            puts "alcurve dcalc: $instance [get_property $from lib_pin_name] [get_property $to lib_pin_name]"
            report_dcalc -from $from -to $to -digits 6
        }
    }
}
puts "alcurve dcalc: end"
