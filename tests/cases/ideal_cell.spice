* ideal_cell.spice: a two-input cell of ideal elements, Y = A and B
* A and B load their sources by 10 fF and 5 fF; Y drives its load through 10 kohm.
.subckt ideal_and A B VGND VNB VPB VPWR Y
c_a A VGND 10f
c_b B VGND 5f
b_y m VGND v = v(A) * v(B) / 1.8
r_y m Y 10k
.ends
