.subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS
bstate state VEE v = 0.5 * (1 + tanh((v(A) - v(A_N)) / 0.1m))

* OUTPUTS
by Y VEE v = v(VCC, VEE) - 0.05 - 0.3 * (1 - v(state, VEE))
by_n Y_N VEE v = v(VCC, VEE) - 0.05 - 0.3 * v(state, VEE)

* CUT
* The square root leaves its range at 1.1 ns, between the samples of bits 4 and 5, and every transient stops there.
bcut cut VEE v = time < 1.1n ? 0 : sqrt(-1)
rcut cut VEE 1k

* PROBED NETS
itail VCC VEE 1m
ve e VEE 1.45
vd d VEE 0.95
vs s VEE 0.05
.ends
