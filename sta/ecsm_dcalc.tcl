# ---------------------------------------------------------------------------
# ecsm_dcalc.tcl: CLK to Q delay and slew of one dfxbp_2
# ---------------------------------------------------------------------------

# The sta command line takes only the script, so the path comes from the environment.
if {![info exists ::env(ALCURVE_LIB)]} {
  puts "Error: ALCURVE_LIB is not set"
  exit 1
}
set here [file dirname [file normalize [info script]]]

# design
read_liberty $::env(ALCURVE_LIB)
read_verilog [file join $here ecsm_dcalc.v]
link_design top

# off-grid slew and load
set_input_transition 0.05 [get_ports clk]
set_load 0.05 [get_ports q]

# arc report
sta::redirect_string_begin
report_dcalc -from flop/CLK -to flop/Q -digits 7
set report [sta::redirect_string_end]

# delay and slew per output edge
set edge ""
set delay ""
set found 0
foreach line [split $report "\n"] {
  if {[regexp {^CLK \^ -> Q (\^|v)$} [string trim $line] -> sign]} {
    set edge [expr {$sign eq "^" ? "rise" : "fall"}]
    set delay ""
  } elseif {[regexp {^Delay = (\S+)$} [string trim $line] -> value]} {
    set delay $value
  } elseif {[regexp {^Slew = (\S+)$} [string trim $line] -> value]} {
    if {$edge eq "" || $delay eq ""} {
      puts "Error: slew before edge and delay in report_dcalc"
      exit 1
    }
    puts "dcalc $edge delay $delay slew $value"
    incr found
    set edge ""
    set delay ""
  }
}
if {$found != 2} {
  puts "Error: found $found of 2 arcs in report_dcalc:\n$report"
  exit 1
}
