* {title}
* ---------------------------------------------------------------------------
* cell.sp: one ngspice session a cell, every arc and edge
* ---------------------------------------------------------------------------

.lib "{models}" {section}
.include "{netlist}"
.option scale={scale}
{options}
.temp {temp}

* supplies
{supplies}

* stimuli
{sources}

* device under test and loads
{dut}
{loads}

.control
set num_threads=1
set noaskquit
{points}
echo "DONE cell={cell}"
.endc
.end
