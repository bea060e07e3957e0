.subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS
bstate state VEE v = 0.5 * (1 + tanh((v(A) - v(A_N)) / 0.1m))
rpole state late {pole / 1f}
cpole late VEE 1f

* COLLECTOR STEPS
* Each output takes a step of its own at mid-bit (200 ps * bit + 100 ps), away from the edges and the
* bench's samples, so that each collector can be set apart at every sample. Only a cell fed by another
* stand-in takes the steps: the source's common level lies 50 mV or more above the outputs', so the driver
* keeps its plain levels on the DUT's bases.
bstepped stepped VEE v = v(A, VEE) + v(A_N, VEE) < 2 * v(VCC, VEE) - 0.35 ? 1 : 0
vshift shift VEE pwl(0 {shift_y0} 290p {shift_y0} 310p {shift_y1} 490p {shift_y1} 510p {shift_y2}
+ 690p {shift_y2} 710p {shift_y3} 890p {shift_y3} 910p {shift_y4} 1090p {shift_y4} 1110p {shift_y5}
+ 1290p {shift_y5} 1310p {shift_y6} 1490p {shift_y6} 1510p {shift_y7} 1690p {shift_y7} 1710p {shift_y8}
+ 1890p {shift_y8} 1910p {shift_y9} 2090p {shift_y9} 2110p {shift_y10})
vshift_n shift_n VEE pwl(0 {shift_y_n0} 290p {shift_y_n0} 310p {shift_y_n1} 490p {shift_y_n1} 510p {shift_y_n2}
+ 690p {shift_y_n2} 710p {shift_y_n3} 890p {shift_y_n3} 910p {shift_y_n4} 1090p {shift_y_n4} 1110p {shift_y_n5}
+ 1290p {shift_y_n5} 1310p {shift_y_n6} 1490p {shift_y_n6} 1510p {shift_y_n7} 1690p {shift_y_n7} 1710p {shift_y_n8}
+ 1890p {shift_y_n8} 1910p {shift_y_n9} 2090p {shift_y_n9} 2110p {shift_y_n10})

* OUTPUTS
by Y VEE v = v(VCC, VEE) - 0.05 - {swing} * (1 - v(late, VEE)) + v(stepped, VEE) * v(shift, VEE)
by_n Y_N VEE v = v(VCC, VEE) - 0.05 - {swing} * v(late, VEE) + v(stepped, VEE) * v(shift_n, VEE)

* PROBED NETS
itail VCC VEE 1m
ve e VEE 1.45
vd d VEE 0.95
vs s VEE 0.05
.ends
