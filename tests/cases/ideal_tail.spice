* ideal_tail.spice: an ideal buffer, Y = A, whose rise also starts a slow supply tail
* Y follows A through 10 kohm. While A is high, c_t charges from VPWR through
* 50 kohm (1 ns); while A is low it discharges into VGND, so only the rise draws
* 20 fF x 1.8 V from VPWR, most of it well after Y has settled. r_leak draws
* 1.8 nA at rest, the leakage of every state.
.subckt ideal_tail A VGND VNB VPB VPWR Y
c_a A VGND 5f
b_y m VGND v = v(A)
r_y m Y 10k
b_charge VPWR t i = v(A) / 1.8 * (v(VPWR) - v(t)) / 50k
b_discharge t VGND i = (1 - v(A) / 1.8) * v(t) / 50k
c_t t VGND 20f
r_leak VPWR VGND 1g
.ends
