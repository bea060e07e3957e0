osv_latch_1 tail share in the upper pair that is off
* Run with PDK=ihp-sg13g2 in a folder that holds the kit's .spiceinit (libs.tech/ngspice) and latch_probe.spice, a
* copy of build/extracted/osv_latch_1.spice in which the collectors of XQCA and XQCB are moved to ea_c and eb_c, and
* vpa (ea to ea_c) and vpb (eb to eb_c), zero-volt sources, are added before .ends. VBIAS is the bias cell's own
* operating point at the corner, as the characteriser takes it. The slow corner takes mos_ss, res_wcs, cap_wcs,
* hbt_wcs, 125 C, vdd 2.375 and VBIAS 0.700309.
* The latch stores a 1 while CK is high, holds it from 1 ns, and D turns against it at 1.5 ns.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 25
.param vdd=2.5
.option noinit
.include latch_probe.spice
vcc vccdut 0 {vdd}
vbias vbias 0 0.649028
vck ck 0 pwl(0 {vdd} 1n {vdd} 1.02n {vdd-0.3})
vckn ck_n 0 pwl(0 {vdd-0.3} 1n {vdd-0.3} 1.02n {vdd})
vd d 0 pwl(0 {vdd} 1.5n {vdd} 1.52n {vdd-0.3})
vdn d_n 0 pwl(0 {vdd-0.3} 1.5n {vdd-0.3} 1.52n {vdd})
xdut d d_n ck ck_n q q_n vccdut 0 vbias osv_latch_1
cq q 0 20f
cqn q_n 0 20f
.control
tran 1p 3n
meas tran held_off find i(v.xdut.vpa) at=2.9n
meas tran held_on find i(v.xdut.vpb) at=2.9n
let share = abs(held_off) / (abs(held_off) + abs(held_on)) * 100
echo held_share_pct = $&share
.endc
.end
