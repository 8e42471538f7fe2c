* {title}
* ---------------------------------------------------------------------------
* playback.sp: ECSM played back through buf_2 beside the transistor path
* ---------------------------------------------------------------------------

.lib "{models}" {section}
.include "{netlist}"
.option scale={scale}
{options}
.temp {temp}

* supplies
{supplies}

* stimuli of the cell, and the played-back waveform
{sources}
vplay play 0 pwl(0 0 1e-9 0)

* device under test; each output drives buf_2, a make-up load and a held flop
{dut}
{receivers}

* played-back path: the same buf_2 and flop on the PWL source
{playback}

.control
set num_threads=1
set noaskquit
{points}
echo "DONE cell={cell}"
.endc
.end
