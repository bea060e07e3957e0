.subckt osv_div2_1 CK CK_N Q Q_N VCC VEE VBIAS
bq Q VEE v = v(VCC, VEE) - 0.35
bq_n Q_N VEE v = v(VCC, VEE) - 0.05
bqm QM VEE v = v(VCC, VEE) - 0.05
bqm_n QM_N VEE v = v(VCC, VEE) - 0.35
xmaster CK_N CK VCC VEE VEE VEE VEE VEE VEE div2_standin_latch lift=0
xslave CK CK_N VCC VEE VEE VEE VEE VEE VEE div2_standin_latch lift=0.02
isupply VCC VEE 1m
.ends
