osv_latch_1 swing, headroom, delay, supply and fmax
.option noinit
.csparam vhigh={vdd}
.csparam vlow={vdd-0.3}
.csparam supply={vdd}

* SUPPLIES
vcc vcc 0 {vdd}
vccdut vccdut 0 {vdd} $ DUT alone

* BIAS
xbias vcc 0 vbias osv_bias_1

* STIMULUS
* Every edge lasts 20 ps and is named by its centre. CK falls at 1, 3 and 5 ns and rises at 2, 4 and 6 ns.
* D rises at 0.5 ns and falls at 2.5 ns while CK is high (D to Q), rises at 3.5 ns and falls at 5.5 ns while
* CK is low, to pass at the rises of 4 and 6 ns (CK to Q). Each state stands for at least 480 ps.
vck ck_in 0 pulse({vdd} {vdd-0.3} 990p 20p 20p 980p 2n)
vck_n ck_in_n 0 pulse({vdd-0.3} {vdd} 990p 20p 20p 980p 2n)
vd d_in 0 pulse({vdd-0.3} {vdd} 490p 20p 20p 1980p 3n)
vd_n d_in_n 0 pulse({vdd} {vdd-0.3} 490p 20p 20p 1980p 3n)
xckdriver ck_in ck_in_n ck ck_n vcc 0 vbias osv_buf_1
xddriver d_in d_in_n d d_n vcc 0 vbias osv_buf_1

* DUT AND LOADS
* The loads are latches held transparent, so that their data pairs carry the tail current.
vlck lck 0 {vdd}
vlck_n lck_n 0 {vdd-0.3}
xdut d d_n ck ck_n q q_n vccdut 0 vbias osv_latch_1
xload1 q q_n lck lck_n load1 load1_n vcc 0 vbias osv_latch_1
xload2 q_n q lck lck_n load2 load2_n vcc 0 vbias osv_latch_1
cq q 0 10f
cq_n q_n 0 10f

.control
tran 1p 6.5n 0 2p

* the collector-emitter and base-collector voltages of each HBT, by its name in the schematic and the layout
let vce_qfa = v(vccdut) - v(xdut.cs)
let vce_qfb = v(vccdut) - v(xdut.cs_n)
let vce_qca = v(xdut.ea) - v(xdut.t)
let vce_qcb = v(xdut.eb) - v(xdut.t)
let vce_qda = v(q_n) - v(xdut.ea)
let vce_qdb = v(q) - v(xdut.ea)
let vce_qha = v(q_n) - v(xdut.eb)
let vce_qhb = v(q) - v(xdut.eb)
let vbc_qfa = v(ck) - v(vccdut)
let vbc_qfb = v(ck_n) - v(vccdut)
let vbc_qca = v(xdut.cs) - v(xdut.ea)
let vbc_qcb = v(xdut.cs_n) - v(xdut.eb)
let vbc_qda = v(d) - v(q_n)
let vbc_qdb = v(d_n) - v(q)
let vbc_qha = v(q) - v(q_n)
let vbc_qhb = v(q_n) - v(q)
let vds_tail = v(xdut.t) - v(xdut.s)
let clock_diff = v(ck) - v(ck_n)
let data_diff = v(d) - v(d_n)
let output_diff = v(q) - v(q_n)

* EXTREMES OVER THE RUN, AND THE SETTLED SAMPLES
* Samples lie 10 ps before the source starts an edge of D or CK, and at the end: 480 ps or more after the last edge.
* They hold every state that the bench drives: transparent with D high and low, and held with D for and against Q.
compose samples values 480p 980p 1980p 2480p 2980p 3480p 3980p 4980p 5480p 5980p 6480p
foreach device qfa qfb qca qcb qda qdb qha qhb
  * a measure that fails keeps the last device's value, so none is kept
  unlet peak dip sample
  meas tran peak max vce_$device
  meas tran dip min vce_$device
  unlet settled
  let first_sample = samples[0]
  meas tran settled find vbc_$device at=$&first_sample
  let index = 1
  while index < length(samples)
    let sample_time = samples[index]
    unlet sample
    meas tran sample find vbc_$device at=$&sample_time
    if sample > settled
      let settled = sample
    end
    let index = index + 1
  end
  echo vce_max_v = $&peak
  echo vbc_max_v = $&settled
  echo vce_min_transient_v = $&dip
end
meas tran tail_peak max vds_tail
echo vds_max_v = $&tail_peak

* SWING
* Q is high from 0.5 to 2.5 ns and low from 2.5 to 4 ns, D agreeing with it. While CK is low the data pair keeps
* the share of the tail that its clock device lets through, so a held output also stands with D against it: Q is
* held low from 3.5 to 4 ns and held high from 5.5 to 6 ns with D the other way.
meas tran q_high find v(q) at=2.48n
meas tran q_low find v(q) at=3.48n
meas tran q_n_high find v(q_n) at=3.48n
meas tran q_n_low find v(q_n) at=2.48n
meas tran q_held_high find v(q) at=5.98n
meas tran q_held_low find v(q) at=3.98n
meas tran q_n_held_high find v(q_n) at=3.98n
meas tran q_n_held_low find v(q_n) at=5.98n
let swing_q = (q_high - q_low) * 1e3
let swing_q_n = (q_n_high - q_n_low) * 1e3
let swing_q_held = (q_held_high - q_held_low) * 1e3
let swing_q_n_held = (q_n_held_high - q_n_held_low) * 1e3
echo swing_mv = $&swing_q
echo swing_mv = $&swing_q_n
echo swing_mv = $&swing_q_held
echo swing_mv = $&swing_q_n_held

* DELAY: D to Q rising and falling while transparent, then CK to Q rising and falling
meas tran d_rise trig data_diff val=0 rise=1 td=0.4n targ output_diff val=0 rise=1 td=0.4n
meas tran d_fall trig data_diff val=0 fall=1 td=2.4n targ output_diff val=0 fall=1 td=2.4n
meas tran ck_rise trig clock_diff val=0 rise=1 td=3.9n targ output_diff val=0 rise=1 td=3.9n
meas tran ck_fall trig clock_diff val=0 rise=1 td=5.9n targ output_diff val=0 fall=1 td=5.9n
let d_rise_ps = d_rise * 1e12
let d_fall_ps = d_fall * 1e12
let ck_rise_ps = ck_rise * 1e12
let ck_fall_ps = ck_fall * 1e12
echo delay_ps = $&d_rise_ps
echo delay_ps = $&d_fall_ps
echo delay_ps = $&ck_rise_ps
echo delay_ps = $&ck_fall_ps

* SUPPLY: the mean over three whole clock periods
meas tran dut_current avg i(vccdut) from=0.3n to=6.3n
let supply_current = -dut_current * 1e3
echo supply_ma = $&supply_current

* FMAX
* CK stays high and D is a square wave. The first run checks that 2 GHz passes, and eight halvings of 2 to 50 GHz
* follow. The source's edges shrink to a fifth of the period, because 20 ps edges leave no square wave above
* 25 GHz. Vectors made after a tran are lost with its plot at the next one, so the search state is kept in
* variables. The runs at the highest supply judge headroom only, so they leave the search out.
if supply > 2.55
  quit
end
alter @vck[pulse] = [ $&vhigh $&vhigh 0 20p 20p 1n 2n ]
alter @vck_n[pulse] = [ $&vlow $&vlow 0 20p 20p 1n 2n ]
set frequency = 2
set low = 2
set high = 50
set checking = 1
set floor_met = 0
repeat 9
  let period = 1e-9 / $frequency
  let edge = period / 5
  let width = period / 2 - edge
  let start = 200p - edge / 2
  let stop = 200p + 12 * period
  let window = stop - 2 * period
  let limit = period / 50
  set stop = $&stop
  set window = $&window
  alter @vd[pulse] = [ $&vlow $&vhigh $&start $&edge $&edge $&width $&period ]
  alter @vd_n[pulse] = [ $&vhigh $&vlow $&start $&edge $&edge $&width $&period ]
  tran $&limit $stop 0 $&limit

  meas tran q_top max v(q) from=$window to=$stop
  meas tran q_bottom min v(q) from=$window to=$stop
  meas tran q_n_top max v(q_n) from=$window to=$stop
  meas tran q_n_bottom min v(q_n) from=$window to=$stop
  let met = (q_top - q_bottom ge 0.25) and (q_n_top - q_n_bottom ge 0.25)
  if $checking eq 1
    if met
      set floor_met = 1
    end
    set checking = 0
  else
    if met
      set low = $frequency
    else
      set high = $frequency
    end
  end
  let next = ($low + $high) / 2
  set frequency = $&next
end

if $floor_met eq 1
  echo fmax_ghz = $low
else
  echo fmax search: an output swings under 250 mV at 2 GHz
end
.endc
.end
