.subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS
by Y VEE v = v(VCC, VEE) - 0.05
by_n Y_N VEE v = v(VCC, VEE) - 0.35

* PROBED NETS
itail VCC VEE 1m
vd d VEE 0.95
vs s VEE 0.05
.ends

* KIT DEVICES OF THE TWO-LEVEL TAIL
.subckt npn13g2 c b e s nx=1
rce c e 10k
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
rds d s 1k
.ends
.subckt rppd a b s w=1u l=1u
rab a b 1k
.ends
