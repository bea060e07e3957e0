* Stand-ins of our cells in the kit comparison deck: a fixed VBIAS, a buffer that passes its inputs, and a divider
* whose state toggles at each rising zero crossing of CK - CK_N and reaches Q and Q_N (300 mV) through one pole of
* 13.9 ps. A square wave through that pole swings 250 mV while the clock period exceeds 2.398 poles, so the stand-in
* divides up to 30.0 GHz by the bench's rule.
.subckt osv_bias_1 vcc vee vbias
vbias vbias vee 0.6
.ends osv_bias_1

.subckt osv_buf_1 a a_n y y_n vcc vee vbias
ey y vee a vee 1
eyn y_n vee a_n vee 1
.ends osv_buf_1

.subckt osv_div2_1 ck ck_n q q_n vcc vee vbias
bclock clock vee v = v(ck) - v(ck_n)
bclock_n clock_n vee v = v(ck_n) - v(ck)

* MASTER AND SLAVE
binvert invert vee v = 1 - v(slave)
smaster invert master clock_n vee standin_switch
cmaster master vee 1p
bcopy copy vee v = v(master)
sslave copy slave clock vee standin_switch
cslave slave vee 1p
rstart slave vee 1e10 $ starts the state at 0
.model standin_switch sw vt=0 vh=0 ron=1 roff=1e12

* OUTPUTS
bstate state vee v = 0.5 * (1 + tanh((v(slave) - 0.5) / 1m))
rpole state late 13.9
cpole late vee 1p
bq q vee v = v(vcc) - 0.3 + 0.3 * v(late)
bq_n q_n vee v = v(vcc) - 0.3 * v(late)
.ends osv_div2_1
