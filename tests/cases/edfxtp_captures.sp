* {title}
* ---------------------------------------------------------------------------
* edfxtp_captures.sp: edfxtp_1 captures a 1 and then a 0, each until quiet
* ---------------------------------------------------------------------------

.lib "{models}" tt
.include "{netlist}"
.option scale={scale}
.options {options}
.temp 25

* supplies
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8

* DE high throughout. A first CLK pulse of 0.6 ns stores 0, because the
* extracted flop kept Q at its power-up 1 through a pulse of 0.2 ns. D rises
* 1.3 ns before the first capture and falls 1.7 ns before the second, each
* capture a 16.67 ps ramp (the 0.01 ns index). Each window runs 2 ns, until
* the cell is quiet.
vde de 0 1.8
vd d 0 pwl(0 0 1.2e-9 0 1.22e-9 1.8 5.8e-9 1.8 5.82e-9 0)
vclk clk 0 pwl(0 0 0.2e-9 0 0.22e-9 1.8 0.8e-9 1.8 0.82e-9 0 2.5e-9 0 2.516667e-9 1.8 5e-9 1.8 5.02e-9 0 7.5e-9 0 7.516667e-9 1.8)

* device under test and load
{dut}
cl_q q 0 0.5f

.control
set num_threads=1
set noaskquit
tran 1e-12 9.6e-9 0 2e-12
meas tran qrise integ i(vvpwr) from=2.45e-9 to=4.5e-9
meas tran qfall integ i(vvpwr) from=7.45e-9 to=9.5e-9
meas tran vstart find v(q) at=2.45e-9
meas tran vrise find v(q) at=4.5e-9
meas tran vfall find v(q) at=9.5e-9
meas tran irise find i(vvpwr) at=4.5e-9
meas tran ifall find i(vvpwr) at=9.5e-9
echo "CAPTURES vstart=$&vstart qrise=$&qrise qfall=$&qfall vrise=$&vrise vfall=$&vfall irise=$&irise ifall=$&ifall"
.endc
.end
