.subckt osv_bias_1 VCC VEE VBIAS
* Every net stands at its level times the supply's share of its final value, so that it starts from 0 V with
* VCC. Within 0.9 to 1.09 ms, after the start-up ramp and before the end of the run, each net also moves by its lift.
bshare share VEE v = min(max(v(VCC, VEE) / {vdd}, 0), 1)
vlift lift VEE pwl(0 0 0.9m 0 0.91m 1 1.08m 1 1.09m 0)
bvbias VBIAS VEE v = 0.9 * v(share, VEE)
isupply VCC VEE 0.5m

* PROBED NETS
bcn cn VEE v = {cn_level} * v(share, VEE) + {cn_lift} * v(lift, VEE)
bc1 c1 VEE v = {c1_level} * v(share, VEE) + {c1_lift} * v(lift, VEE)
bc4 c4 VEE v = {c4_level} * v(share, VEE) + {c4_lift} * v(lift, VEE)
bc5 c5 VEE v = {c5_level} * v(share, VEE) + {c5_lift} * v(lift, VEE)
bx x VEE v = {x_level} * v(share, VEE) + {x_lift} * v(lift, VEE)
ben en VEE v = 0.8 * v(share, VEE)
be1 e1 VEE v = 0.8 * v(share, VEE)
bp p VEE v = 0.7 * v(share, VEE)
bf f VEE v = 0.2 * v(share, VEE)
bvd vd VEE v = 0.9 * v(share, VEE)
bs1 s1 VEE v = 0.1 * v(share, VEE)
bs2 s2 VEE v = 0.1 * v(share, VEE)
bs3 s3 VEE v = 0.1 * v(share, VEE)
.ends
