.subckt osv_fill_1 VCC VEE VBIAS
.ends osv_fill_1
