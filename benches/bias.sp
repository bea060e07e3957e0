osv_bias_1 start-up, settling, tail current, supply and headroom
.option noinit
.csparam vdd_v={vdd}

* SUPPLIES
* The DC values serve the operating point of the started cell; the transients start every node at 0 V.
vccb vccb 0 dc {vdd} pwl(0 0 1m {vdd}) $ the bias cell alone
vccd vccd 0 dc {vdd} pwl(0 0 1m {vdd}) $ the buffer on the rail alone
vcc vcc 0 dc {vdd} pwl(0 0 1m {vdd})

* BIAS CELL WITH 1 nA FROM EACH REFERENCE NODE TO VEE
xbias vccb 0 vbias osv_bias_1
ileak_cn xbias.cn 0 1n
ileak_c1 xbias.c1 0 1n
ileak_en xbias.en 0 1n
ileak_e1 xbias.e1 0 1n
ileak_c5 xbias.c5 0 1n
ileak_vd xbias.vd 0 1n

* LOADS ON THE RAIL
* A buffer with its inputs at the common levels, and a unit tail whose drain hangs two VBE below VCC, as a
* two-level cell's does.
vinn vccd an 0.3
xdut vccd an y yn vccd 0 vbias osv_buf_1
xdrop1 vcc vcc drop 0 npn13g2 nx=1
xdrop2 drop drop td 0 npn13g2 nx=1
xtwo td vbias ts 0 sg13_lv_nmos w=26.5u l=0.5u ng=10
xtwo_re ts 0 0 rppd w=9.1u l=0.5u

.control
* OPERATING POINT OF THE STARTED CELL
op
let tail_ma = -i(vccd) * 1e3
let supply = -i(vccb) * 1e3
let tail_error = (tail_ma - 1) * 100
let final = v(vbias)
set final = $&final
set started_tail = $&tail_ma
echo tail_error_pct = $&tail_error
echo supply_ma = $&supply

* START-UP: VCC OVER 1 MS FROM THE DEAD STATE, THEN 100 US
tran 0.5u 1.1m 0 0.5u uic
let vce_qd = v(vccb) - v(xbias.cn)
let vce_qn = v(xbias.cn) - v(xbias.en)
let vce_q1 = v(xbias.c1) - v(xbias.e1)
let vce_q4 = v(xbias.c4) - v(xbias.p)
let vce_q5 = v(xbias.c5) - v(xbias.p)
let vce_qc = v(vccb) - v(xbias.c4)
let vce_q6 = v(xbias.x) - v(xbias.f)
let vds_m1 = v(xbias.e1) - v(xbias.s1)
let vds_m2 = v(xbias.en) - v(xbias.s2)
let vds_m3 = v(xbias.p) - v(xbias.s3)
let vds_buffer = v(xdut.d) - v(xdut.s)
let vds_two = v(td) - v(ts)
meas tran vbias_end find v(vbias) at=1.1m
let vbc_qd = v(vccb) - v(vccb)
let vbc_qn = v(xbias.cn) - v(xbias.cn)
let vbc_q1 = v(xbias.cn) - v(xbias.c1)
let vbc_q4 = v(xbias.c1) - v(xbias.c4)
let vbc_q5 = v(xbias.cn) - v(xbias.c5)
let vbc_qc = v(vccb) - v(vccb)
let vbc_q6 = v(xbias.c5) - v(xbias.x)
* the cell's one settled state is the end of the start-up run
foreach device qd qn q1 q4 q5 qc q6
  unlet peak settled
  meas tran peak max vce_$device
  meas tran settled find vbc_$device at=1.1m
  echo vce_max_v = $&peak
  echo vbc_max_v = $&settled
end
foreach device m1 m2 m3
  unlet peak
  meas tran peak max vds_$device
  echo vds_max_v = $&peak
end
meas tran buffer_peak max vds_buffer
meas tran two_peak max vds_two
echo startup_vds_v = $&buffer_peak
echo startup_vds_v = $&two_peak
* A cell counts as started only when its operating point carries at least half the unit current, so that a
* dead copy cannot pass by sitting at a dead operating point.
let missing = abs(vbias_end - $final) / $final * 100
let error = abs(v(vbias) - $final)
let band = 0.01 * $final
meas tran vbias_rising find v(vbias) when v(vccb)=1.6 rise=1
echo vbias_at_1v6_v = $&vbias_rising
if missing le 1
  meas tran entered when error=$&band fall=last
  let startup = entered * 1e6
  echo startup_us = $&startup
end
let alive = $started_tail ge 0.5
let starts = (missing le 1) and alive
echo starts = $&starts

* SETTLING: VCC IN 10 NS FROM THE DEAD STATE
alter @vccb[pwl] = [ 0 0 10n $&vdd_v ]
alter @vccd[pwl] = [ 0 0 10n $&vdd_v ]
alter @vcc[pwl] = [ 0 0 10n $&vdd_v ]
tran 0.05n 1u 0 0.05n uic
let error = abs(v(vbias) - $final)
let band = 0.01 * $final
meas tran error_end find error at=1u
if error_end lt band
  meas tran entered when error=$&band fall=last
  let settle = (entered - 10n) * 1e9
  echo settle_ns = $&settle
else
  echo settling: VBIAS is not within 1% of its operating point at 1 us
end
.endc
.end
