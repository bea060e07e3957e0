.subckt div2_standin_latch CK CK_N VCC VEE cs_step cs_n_step ea_step eb_step t_step params: lift=0
* PROBED NETS
* Each net but s moves with the voltage on its step port, and ea, eb and t stand lift higher in one half.
bcs cs VEE v = v(CK, VEE) - 0.9 + v(cs_step, VEE)
bcs_n cs_n VEE v = v(CK_N, VEE) - 0.85 + v(cs_n_step, VEE)
bea ea VEE v = 1.45 + {lift} + v(ea_step, VEE)
beb eb VEE v = 1.4 + {lift} + v(eb_step, VEE)
bt t VEE v = 0.95 + {lift} + v(t_step, VEE)
vs s VEE 0.05
.ends
