.subckt osv_bias_1 VCC VEE VBIAS
vout VBIAS VEE 0.9
.ends
