.subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS
bstate state VEE v = 0.5 * (1 + tanh((v(A) - v(A_N)) / 0.1m))

* OUTPUTS
by Y VEE v = v(VCC, VEE) - 0.05 - {swing} * (1 - v(state, VEE))
by_n Y_N VEE v = v(VCC, VEE) - 0.05 - {swing_n} * v(state, VEE)

* PROBED NETS
itail VCC VEE 1m
ve e VEE 1.45
vd d VEE 0.95
vs s VEE 0.05
.ends
