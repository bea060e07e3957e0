.subckt osv_div2_1 CK CK_N Q Q_N VCC VEE VBIAS
* TOGGLE
* Both switches turn at the zero crossing of CK - CK_N, so exactly one of them conducts at a time and the state
* toggles at each rising edge.
bclock clock VEE v = v(CK, CK_N)
bclock_n clock_n VEE v = v(CK_N, CK)
binvert invert VEE v = 1 - v(slave, VEE)
smaster invert master clock_n VEE toggle
cmaster master VEE 1p
bcopy copy VEE v = v(master, VEE)
sslave copy slave clock VEE toggle
cslave slave VEE 1p
rstart slave VEE 1e10 $ starts the state at 0
.model toggle sw vt=0 vh=0 ron=1 roff=1e12

* OUTPUTS
bstate state VEE v = 0.5 * (1 + tanh((v(slave, VEE) - 0.5) / 1m))
rpole state late {pole / 1p}
cpole late VEE 1p
bq Q VEE v = v(VCC, VEE) - 0.05 - {swing} * (1 - v(late, VEE))
bq_n Q_N VEE v = v(VCC, VEE) - 0.05 - {swing_n} * v(late, VEE)
bqm QM VEE v = v(VCC, VEE) - 0.05 - 0.3 * v(master, VEE)
bqm_n QM_N VEE v = v(VCC, VEE) - 0.35 + 0.3 * v(master, VEE)

* LATCHES
xmaster CK_N CK VCC VEE VEE VEE VEE VEE VEE div2_standin_latch lift=0
xslave CK CK_N VCC VEE VEE VEE VEE VEE VEE div2_standin_latch lift=0.02
isupply VCC VEE 1m
.ends
