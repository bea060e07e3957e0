* a filler four sites wide
.subckt osv_fill_4 VCC VEE VBIAS
Cw0 VBIAS VEE 1.9329e-16
.ends osv_fill_4
