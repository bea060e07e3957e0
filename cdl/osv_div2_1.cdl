.subckt osv_div2_1 CK CK_N Q Q_N VCC VEE VBIAS
* MASTER, TRANSPARENT WHILE CK IS LOW
* The slave's outputs return crossed, so that the loop inverts and Q toggles at each rising edge of CK.
XMASTER Q_N Q CK_N CK QM QM_N VCC VEE VBIAS osv_latch_1
* SLAVE, TRANSPARENT WHILE CK IS HIGH
XSLAVE QM QM_N CK CK_N Q Q_N VCC VEE VBIAS osv_latch_1
.ends osv_div2_1
