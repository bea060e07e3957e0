.subckt osv_fill_2 VCC VEE VBIAS
.ends osv_fill_2
