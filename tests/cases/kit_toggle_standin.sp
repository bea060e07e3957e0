.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
bclock_n clock_n VSS v = v(VDD, VSS) - v(CLK, VSS)
bclear clear VSS v = v(VDD, VSS) - v(RESET_B, VSS)

* MASTER AND SLAVE
* Both switches turn at half the supply, so exactly one of them conducts at a time.
smaster D master clock_n VSS switch
cmaster master VSS 1p
sslave master slave CLK VSS switch
cslave slave VSS 1p
sclear slave VSS clear VSS switch
.model switch sw vt={vkit / 2} vh=0 ron=1 roff=1e12

* OUTPUTS
bstate state VSS v = v(VDD, VSS) * 0.5 * (1 + tanh((v(slave, VSS) - v(VDD, VSS) / 2) / 1m))
rpole state late {pole / 1f}
cpole late VSS 1f
bq Q VSS v = v(late, VSS)
bq_n Q_N VSS v = v(VDD, VSS) - v(late, VSS)
.ends
