.subckt osv_fill_4 VCC VEE VBIAS
.ends osv_fill_4
