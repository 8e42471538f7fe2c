* ---------------------------------------------------------------------------
* rc.sp: ideal resistor charging the load, gated by A
* ---------------------------------------------------------------------------
* with A a 0-to-VDD ramp u, dv(X)/dt = (u VDD - v(X)) / (R CL): an RC low-pass
* driven by the ramp, its charge drawn from VPWR

.subckt rc A VGND VNB VPB VPWR X
* pull-up conductance follows the input
b_up VPWR X i = v(A) / {vdd} * (v(VPWR) - v(X)) / {resistance}
* DC path for X while A is low
b_down X VGND i = (1 - v(A) / {vdd}) * v(X) / {resistance}
.ends
