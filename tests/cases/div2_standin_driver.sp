.subckt osv_bias_1 VCC VEE VBIAS
vout VBIAS VEE 0.9
.ends
.subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS
* Each output is lifted by its step only while it is the high one, so that a step never flips the clock.
by Y VEE v = v(A, VEE) + (v(A, A_N) > 0 ? v(y_lift, VEE) : 0)
by_n Y_N VEE v = v(A_N, VEE) + (v(A_N, A) > 0 ? v(y_n_lift, VEE) : 0)
vy_lift y_lift VEE pulse(0 {y_step} {y_at - y_width / 2 - 1p} 1p 1p {y_width} 10n)
vy_n_lift y_n_lift VEE pulse(0 {y_n_step} {y_n_at - y_n_width / 2 - 1p} 1p 1p {y_n_width} 10n)
.ends
