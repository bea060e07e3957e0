* a filler two sites wide
.subckt osv_fill_2 VCC VEE VBIAS
Cw0 VBIAS VEE 1.1e-16
Cw1 VCC VEE 2e-17
.ends osv_fill_2
