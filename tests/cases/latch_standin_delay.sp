.subckt osv_latch_1 D D_N CK CK_N Q Q_N VCC VEE VBIAS
* INPUTS
* A lift of the high input cannot move the blends, which stop at 0 and 1.
bdata data VEE v = min(max(0.5 + v(D, D_N) / 0.6, 0), 1)
bclock clock VEE v = min(max(0.5 + v(CK, CK_N) / 0.6, 0), 1)
odata data VEE data_late VEE data_line
rdata data_late VEE 100
oclock clock VEE clock_late VEE clock_line
rclock clock_late VEE 100

* HOLD
* The switch closes only at three quarters of the clock, so an output that changes at a clock edge crosses
* on the linear blend below and not at the switching time point.
bsource source VEE v = v(data_late, VEE)
shold source held clock_late VEE hold
chold held VEE 10f
.model hold sw vt=0.75 vh=0 ron=1k roff=1e15
bstate state VEE v = v(clock_late, VEE) * v(data_late, VEE) + (1 - v(clock_late, VEE)) * v(held, VEE) + v(droop, VEE)

* HELD AGAINST D
* While CK is low, D against the held state pulls it by droop of the swing, so a held output sits apart from the
* transparent levels. The pull is gone by the middle of the clock's rise, to keep the CK to Q crossing where it was.
bdroop droop VEE v = {droop} * max(1 - 2 * v(clock_late, VEE), 0) * (v(data_late, VEE) - v(held, VEE))

* OUTPUTS
* The output takes the larger of two delayed copies of the state where rising edges are the quicker, and the
* smaller where falling edges are, so that it rises after rise_delay and falls after fall_delay.
orise state VEE rise VEE rise_line
rrise rise VEE 100
ofall state VEE fall VEE fall_line
rfall fall VEE 100
bout out VEE v = {rise_delay} < {fall_delay} ? max(v(rise, VEE), v(fall, VEE)) : min(v(rise, VEE), v(fall, VEE))
bq Q VEE v = v(VCC, VEE) - 0.05 - 0.3 * (1 - v(out, VEE)) + v(q_step, VEE)
bq_n Q_N VEE v = v(VCC, VEE) - 0.06 - 0.28 * v(out, VEE) + v(q_n_step, VEE)

* DELAY LINES
* Each line is lossless and matched at 100 ohm, so its far end repeats its near end after the named delay. They
* are LTRA lines because ngspice crashed on T lines in the bench's fmax runs.
.model data_line ltra r=0 g=0 l={100 * data_delay} c={data_delay / 100} len=1
.model clock_line ltra r=0 g=0 l={100 * clock_delay} c={clock_delay / 100} len=1
.model rise_line ltra r=0 g=0 l={100 * rise_delay} c={rise_delay / 100} len=1
.model fall_line ltra r=0 g=0 l={100 * fall_delay} c={fall_delay / 100} len=1

* PROBED NETS AND STEPS
* Each net but s, and Q and Q_N, move by {net}_step for {net}_width around {net}_at, with 1 ps ramps.
bcs cs VEE v = v(CK, VEE) - 0.9 + v(cs_step, VEE)
bcs_n cs_n VEE v = v(CK_N, VEE) - 0.85 + v(cs_n_step, VEE)
bea ea VEE v = 1.45 + v(ea_step, VEE)
beb eb VEE v = 1.4 + v(eb_step, VEE)
bt t VEE v = 0.95 + v(t_step, VEE)
vs s VEE 0.05
vcs_step cs_step VEE pulse(0 {cs_step} {cs_at - cs_width / 2 - 1p} 1p 1p {cs_width} 10n)
vcs_n_step cs_n_step VEE pulse(0 {cs_n_step} {cs_n_at - cs_n_width / 2 - 1p} 1p 1p {cs_n_width} 10n)
vea_step ea_step VEE pulse(0 {ea_step} {ea_at - ea_width / 2 - 1p} 1p 1p {ea_width} 10n)
veb_step eb_step VEE pulse(0 {eb_step} {eb_at - eb_width / 2 - 1p} 1p 1p {eb_width} 10n)
vt_step t_step VEE pulse(0 {t_step} {t_at - t_width / 2 - 1p} 1p 1p {t_width} 10n)
vq_step q_step VEE pulse(0 {q_step} {q_at - q_width / 2 - 1p} 1p 1p {q_width} 10n)
vq_n_step q_n_step VEE pulse(0 {q_n_step} {q_n_at - q_n_width / 2 - 1p} 1p 1p {q_n_width} 10n)

* SUPPLY
* The current follows the clock, so only a mean over whole clock periods gives 1.1 mA.
bsupply VCC VEE i = 1m + 0.2m * v(clock, VEE)
.ends
