.subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS
by Y VEE v = v(VCC, VEE) - 0.05
by_n Y_N VEE v = v(VCC, VEE) - 0.35

* PROBED NETS
itail VCC VEE 1m
ve e VEE 1.45
vd d VEE 0.95
vs s VEE 0.05
.ends
