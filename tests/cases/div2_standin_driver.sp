.subckt osv_bias_1 VCC VEE VBIAS
vout VBIAS VEE 0.9
.ends
.subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS
by Y VEE v = v(A, VEE)
by_n Y_N VEE v = v(A_N, VEE)
.ends
