.subckt osv_div2_1 CK CK_N Q Q_N VCC VEE VBIAS
* CLOCK
bclock clock VEE v = min(max(0.5 + v(CK, CK_N) / 0.6, 0), 1)
bclock_n clock_n VEE v = 1 - v(clock, VEE)
bweight weight VEE v = min(max(2 * v(clock, VEE) - 0.5, 0), 1)

* COUNT OF RISING EDGES
* The master takes the slave's count plus one while CK is low, and the slave takes the master's while CK is high.
* Both switches act only where the weight is 0 or 1, and each held count is read through x - sin(2 pi x) / (2 pi),
* which is flat at every integer, so the count steps by exactly one at each rising edge and is linear in CK - CK_N
* through the middle half of that edge. Both held counts leak to VEE, because in a load whose clock starts high
* the master meets its source through the open switch alone, and at the operating point that loop has no solution
* without the leak.
bnext next VEE v = v(slave_held, VEE) - sin(6.283185307 * v(slave_held, VEE)) / 6.283185307 + 1
smaster next master_held clock_n VEE hold
cmaster master_held VEE 1p
bcopy copy VEE v = v(master_held, VEE) - sin(6.283185307 * v(master_held, VEE)) / 6.283185307
sslave copy slave_held clock VEE hold
cslave slave_held VEE 1p
rmaster master_held VEE 1e8
rslave slave_held VEE 1e8 $ starts the count at 0
.model hold sw vt=0.8 vh=0 ron=1 roff=1e12
bsettled settled VEE v = v(slave_held, VEE) - sin(6.283185307 * v(slave_held, VEE)) / 6.283185307
bcount count VEE v = v(settled, VEE) + v(weight, VEE) * (v(copy, VEE) - v(settled, VEE))

* OUTPUT STATE
* High on odd counts, and from the count late_from on high on every count that is not a multiple of late_modulus
* past late_from. The rising edge that would end the count skip is lost.
bkept kept VEE v = v(count, VEE) - min(max(v(count, VEE) - {skip}, 0), 1)
bmodulus modulus VEE v = v(kept, VEE) < {late_from} ? 2 : {late_modulus}
bphase phase VEE v = v(kept, VEE) < {late_from} ? v(kept, VEE) : v(kept, VEE) - {late_from}
bturn turn VEE v = v(phase, VEE) - v(modulus, VEE) * floor(v(phase, VEE) / v(modulus, VEE))
bstate state VEE v = max(min(v(rising, VEE), v(modulus, VEE) - v(turn, VEE)), 0)

* RISING EDGES MOVED
* From the count of 8 on, the rising edge out of every other even count crosses wobble counts later and the rest
* wobble counts earlier. The edge steepens so that it stays within the count's own step, and Q still swings fully.
bpair pair VEE v = floor(v(kept, VEE) / 2) - 2 * floor(v(kept, VEE) / 4)
bshift shift VEE v = v(kept, VEE) < 8 ? 0 : {wobble} * (1 - 2 * v(pair, VEE))
brising rising VEE v = min(max(0.5 + (v(turn, VEE) - 0.5 - v(shift, VEE)) / (1 - 2 * abs(v(shift, VEE))), 0), 1)

* OUTPUTS
* Q takes the larger of two delayed copies of the state where rising edges are the quicker, and the smaller where
* falling edges are, so that it rises after rise_delay and falls after fall_delay. The lines are lossless LTRA
* lines matched at 100 ohm, and they interpolate linearly because the default quadratic interpolation overshot the
* corners of the state by 1%.
orise state VEE rise VEE rise_line
rrise rise VEE 100
ofall state VEE fall VEE fall_line
rfall fall VEE 100
.model rise_line ltra r=0 g=0 l={100 * rise_delay} c={rise_delay / 100} len=1 lininterp
.model fall_line ltra r=0 g=0 l={100 * fall_delay} c={fall_delay / 100} len=1 lininterp
bout out VEE v = {rise_delay} < {fall_delay} ? max(v(rise, VEE), v(fall, VEE)) : min(v(rise, VEE), v(fall, VEE))
bq Q VEE v = v(VCC, VEE) - 0.05 - {swing} * (1 - v(out, VEE)) + v(q_step, VEE)
bq_n Q_N VEE v = v(VCC, VEE) - 0.06 - {swing_n} * v(out, VEE) + v(q_n_step, VEE)

* MASTER OUTPUTS
* High on odd counts of the master, which is the next state of Q.
bmaster_turn master_turn VEE v = v(copy, VEE) - 2 * floor(v(copy, VEE) / 2)
bmaster_state master_state VEE v = min(v(master_turn, VEE), 2 - v(master_turn, VEE))
bqm QM VEE v = v(VCC, VEE) - 0.04 - 0.32 * (1 - v(master_state, VEE)) + v(qm_step, VEE)
bqm_n QM_N VEE v = v(VCC, VEE) - 0.07 - 0.26 * v(master_state, VEE) + v(qm_n_step, VEE)

* LATCHES
xmaster CK_N CK VCC VEE master_cs_step master_cs_n_step master_ea_step master_eb_step master_t_step div2_standin_latch lift=0
xslave CK CK_N VCC VEE slave_cs_step slave_cs_n_step slave_ea_step slave_eb_step slave_t_step div2_standin_latch lift=0.02

* STEPS
* Each step lasts {net}_width around {net}_at, with 1 ps ramps.
vq_step q_step VEE pulse(0 {q_step} {q_at - q_width / 2 - 1p} 1p 1p {q_width} 10n)
vq_n_step q_n_step VEE pulse(0 {q_n_step} {q_n_at - q_n_width / 2 - 1p} 1p 1p {q_n_width} 10n)
vqm_step qm_step VEE pulse(0 {qm_step} {qm_at - qm_width / 2 - 1p} 1p 1p {qm_width} 10n)
vqm_n_step qm_n_step VEE pulse(0 {qm_n_step} {qm_n_at - qm_n_width / 2 - 1p} 1p 1p {qm_n_width} 10n)
vmaster_cs_step master_cs_step VEE pulse(0 {master_cs_step} {master_cs_at - master_cs_width / 2 - 1p} 1p 1p {master_cs_width} 10n)
vmaster_cs_n_step master_cs_n_step VEE pulse(0 {master_cs_n_step} {master_cs_n_at - master_cs_n_width / 2 - 1p} 1p 1p {master_cs_n_width} 10n)
vmaster_ea_step master_ea_step VEE pulse(0 {master_ea_step} {master_ea_at - master_ea_width / 2 - 1p} 1p 1p {master_ea_width} 10n)
vmaster_eb_step master_eb_step VEE pulse(0 {master_eb_step} {master_eb_at - master_eb_width / 2 - 1p} 1p 1p {master_eb_width} 10n)
vmaster_t_step master_t_step VEE pulse(0 {master_t_step} {master_t_at - master_t_width / 2 - 1p} 1p 1p {master_t_width} 10n)
vslave_cs_step slave_cs_step VEE pulse(0 {slave_cs_step} {slave_cs_at - slave_cs_width / 2 - 1p} 1p 1p {slave_cs_width} 10n)
vslave_cs_n_step slave_cs_n_step VEE pulse(0 {slave_cs_n_step} {slave_cs_n_at - slave_cs_n_width / 2 - 1p} 1p 1p {slave_cs_n_width} 10n)
vslave_ea_step slave_ea_step VEE pulse(0 {slave_ea_step} {slave_ea_at - slave_ea_width / 2 - 1p} 1p 1p {slave_ea_width} 10n)
vslave_eb_step slave_eb_step VEE pulse(0 {slave_eb_step} {slave_eb_at - slave_eb_width / 2 - 1p} 1p 1p {slave_eb_width} 10n)
vslave_t_step slave_t_step VEE pulse(0 {slave_t_step} {slave_t_at - slave_t_width / 2 - 1p} 1p 1p {slave_t_width} 10n)

* SUPPLY
* The current follows Q's state, so only a mean over whole output periods gives 1.1 mA.
bsupply VCC VEE i = 1m + 0.2m * v(state, VEE)
.ends
