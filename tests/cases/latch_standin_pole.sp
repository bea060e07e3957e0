.subckt osv_latch_1 D D_N CK CK_N Q Q_N VCC VEE VBIAS
* HOLD
bdata data VEE v = 0.5 * (1 + tanh(v(D, D_N) / 0.1m))
bclock clock VEE v = 0.5 * (1 + tanh(v(CK, CK_N) / 0.1m))
shold data held clock VEE hold
chold held VEE 10f
.model hold sw vt=0.5 vh=0 ron=1k roff=1e15
bstate state VEE v = v(clock, VEE) * v(data, VEE) + (1 - v(clock, VEE)) * v(held, VEE)

* OUTPUTS
rpole state slow {pole / 1f}
cpole slow VEE 1f
bq Q VEE v = v(VCC, VEE) - 0.05 - {swing} * (1 - v(slow, VEE))
bq_n Q_N VEE v = v(VCC, VEE) - 0.05 - {swing_n} * v(slow, VEE)

* PROBED NETS
bcs cs VEE v = v(CK, VEE) - 0.9
bcs_n cs_n VEE v = v(CK_N, VEE) - 0.9
vea ea VEE 1.45
veb eb VEE 1.45
vt t VEE 0.95
vs s VEE 0.05
isupply VCC VEE 1m
.ends
