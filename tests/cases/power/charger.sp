* ---------------------------------------------------------------------------
* charger.sp: an ideal cell that charges its output from VPWR once a cycle
* ---------------------------------------------------------------------------
* While A lies above 2/3 of 1.8 V, a conductance of up to 1 mS joins Y to
* VPWR; while it lies below 1/3, one joins Y to VGND. Between the two neither
* conducts, so no charge passes from VPWR to VGND, and each rise of A draws
* C x VDD of charge from VPWR into the load C on Y: C x VDD^2 of energy.

.subckt charger A VGND VNB VPB VPWR Y
b_up VPWR Y i = max(v(A) - 1.2, 0) / 0.6 * (v(VPWR) - v(Y)) / 1000
b_down Y VGND i = max(0.6 - v(A), 0) / 0.6 * (v(Y) - v(VGND)) / 1000
.ends
