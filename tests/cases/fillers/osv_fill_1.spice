* a filler one site wide, its rails and their wiring
.subckt osv_fill_1 VCC VEE VBIAS
Cw0 VBIAS VEE 1.2e-17
Cw1 VBIAS sub 6.001e-17
Cw2 VCC sub 1.5e-16
Cw3 VEE sub 1.5e-16
.ends osv_fill_1
