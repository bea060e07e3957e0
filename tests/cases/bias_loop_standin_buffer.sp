.subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS
ry VCC Y 1k
ryn VCC Y_N 1k
rtail VBIAS VEE 100k
.ends
