unit tail against the replica tail at one gate voltage
* The unit tail (10 fingers, R_E 9.1 by 0.5 um) and two replica tails (2 fingers, R_E 2.06 um wide and 0.6 or
* 0.5 um long) of the same finger share a gate and a drain voltage. The deck prints the current ratios at the
* gate voltage that gives the unit tail 1.1 mA, at the typical corner.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
vd d 0 1.0
vdr dr 0 1.0
vds ds 0 1.0
vg g 0 0.6
xmu d g su 0 sg13_lv_nmos w=26.5u l=0.5u ng=10
xru su 0 0 rppd w=9.1u l=0.5u
xmr dr g sr 0 sg13_lv_nmos w=5.3u l=0.5u ng=2
xrr sr 0 0 rppd w=2.06u l=0.6u
xms ds g ss 0 sg13_lv_nmos w=5.3u l=0.5u ng=2
xrs ss 0 0 rppd w=2.06u l=0.5u
.control
dc vg 0.4 1.0 0.0005
meas dc gate when i(vd)=-1.1m
set gate = $&gate
alter vg dc=$gate
op
let ratio = i(vd) / i(vdr)
let shorter = i(vd) / i(vds)
echo gate_v = $gate ratio = $&ratio ratio_at_least_length = $&shorter
.endc
.end
