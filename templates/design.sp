* {title}
* ---------------------------------------------------------------------------
* design.sp: a mapped design at the transistor level
* ---------------------------------------------------------------------------

.lib "{models}" {section}
.include "{netlist}"
.option scale={scale}
{options}
.temp {temp}

* supplies
{supplies}

* port stimuli and port loads
{sources}
{loads}

* instances of the mapped netlist
{instances}

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {tstep} {tstop} 0 {tmax}
wrdata {waves} {vectors}
{control}echo "DONE design={design}"
.endc
.end
