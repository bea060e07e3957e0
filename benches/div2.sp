osv_div2_1 swing, headroom, delay, supply, fmax and division at 10 and 20 GHz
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
* A 1 GHz clock with 20 ps edges named by their centres: CK rises at 0.5, 1.5, ... ns and falls at 1, 2, ... ns.
vck ck_in 0 pulse({vdd-0.3} {vdd} 490p 20p 20p 480p 1n)
vck_n ck_in_n 0 pulse({vdd} {vdd-0.3} 490p 20p 20p 480p 1n)
xdriver ck_in ck_in_n ck ck_n vcc 0 vbias osv_buf_1

* DUT AND LOADS
* Each output drives the clock inputs of two dividers. Every divider starts with Q low.
xdut ck ck_n q q_n vccdut 0 vbias osv_div2_1
xload1 q q_n load1 load1_n vcc 0 vbias osv_div2_1
xload2 q_n q load2 load2_n vcc 0 vbias osv_div2_1
cq q 0 10f
cq_n q_n 0 10f
.ic v(q)={vdd-0.3} v(q_n)={vdd} v(load1)={vdd-0.3} v(load1_n)={vdd} v(load2)={vdd-0.3} v(load2_n)={vdd}

.control
* Vectors made after a tran are lost with its plot at the next one, so the division runs' state is made here first.
let run = 0
let runs = 0
let period = 0
let window = 0
let divides = 0
let cycle = 0
tran 1p 6.5n 0 2p

* the collector-emitter and base-collector voltages of each HBT of both latches, by their names in the schematic and
* the layout
let vce_qfa_xmaster = v(vccdut) - v(xdut.xmaster.cs)
let vce_qfb_xmaster = v(vccdut) - v(xdut.xmaster.cs_n)
let vce_qca_xmaster = v(xdut.xmaster.ea) - v(xdut.xmaster.t)
let vce_qcb_xmaster = v(xdut.xmaster.eb) - v(xdut.xmaster.t)
let vce_qda_xmaster = v(xdut.qm_n) - v(xdut.xmaster.ea)
let vce_qdb_xmaster = v(xdut.qm) - v(xdut.xmaster.ea)
let vce_qha_xmaster = v(xdut.qm_n) - v(xdut.xmaster.eb)
let vce_qhb_xmaster = v(xdut.qm) - v(xdut.xmaster.eb)
let vds_tail_xmaster = v(xdut.xmaster.t) - v(xdut.xmaster.s)
let vce_qfa_xslave = v(vccdut) - v(xdut.xslave.cs)
let vce_qfb_xslave = v(vccdut) - v(xdut.xslave.cs_n)
let vce_qca_xslave = v(xdut.xslave.ea) - v(xdut.xslave.t)
let vce_qcb_xslave = v(xdut.xslave.eb) - v(xdut.xslave.t)
let vce_qda_xslave = v(q_n) - v(xdut.xslave.ea)
let vce_qdb_xslave = v(q) - v(xdut.xslave.ea)
let vce_qha_xslave = v(q_n) - v(xdut.xslave.eb)
let vce_qhb_xslave = v(q) - v(xdut.xslave.eb)
let vds_tail_xslave = v(xdut.xslave.t) - v(xdut.xslave.s)
let vbc_qfa_xmaster = v(ck_n) - v(vccdut)
let vbc_qfb_xmaster = v(ck) - v(vccdut)
let vbc_qca_xmaster = v(xdut.xmaster.cs) - v(xdut.xmaster.ea)
let vbc_qcb_xmaster = v(xdut.xmaster.cs_n) - v(xdut.xmaster.eb)
let vbc_qda_xmaster = v(q_n) - v(xdut.qm_n)
let vbc_qdb_xmaster = v(q) - v(xdut.qm)
let vbc_qha_xmaster = v(xdut.qm) - v(xdut.qm_n)
let vbc_qhb_xmaster = v(xdut.qm_n) - v(xdut.qm)
let vbc_qfa_xslave = v(ck) - v(vccdut)
let vbc_qfb_xslave = v(ck_n) - v(vccdut)
let vbc_qca_xslave = v(xdut.xslave.cs) - v(xdut.xslave.ea)
let vbc_qcb_xslave = v(xdut.xslave.cs_n) - v(xdut.xslave.eb)
let vbc_qda_xslave = v(xdut.qm) - v(q_n)
let vbc_qdb_xslave = v(xdut.qm_n) - v(q)
let vbc_qha_xslave = v(q) - v(q_n)
let vbc_qhb_xslave = v(q_n) - v(q)
let clock_diff = v(ck) - v(ck_n)
let output_diff = v(q) - v(q_n)

* EXTREMES OVER THE RUN, AND THE SETTLED SAMPLES
* Samples lie 10 ps before the source starts each clock edge, and at the end: 480 ps after the last edge. They hold
* both clock levels with Q high and with Q low.
let samples = vector(13) * 0.5n + 0.48n
foreach device qfa_xmaster qfb_xmaster qca_xmaster qcb_xmaster qda_xmaster qdb_xmaster qha_xmaster qhb_xmaster qfa_xslave qfb_xslave qca_xslave qcb_xslave qda_xslave qdb_xslave qha_xslave qhb_xslave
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
foreach half xmaster xslave
  unlet tail_peak
  meas tran tail_peak max vds_tail_$half
  echo vds_max_v = $&tail_peak
end

* SWING: Q rises at the CK rise of 4.5 ns and falls at that of 5.5 ns
meas tran q_high find v(q) at=5.48n
meas tran q_low find v(q) at=6.48n
meas tran q_n_high find v(q_n) at=6.48n
meas tran q_n_low find v(q_n) at=5.48n
let swing_q = (q_high - q_low) * 1e3
let swing_q_n = (q_n_high - q_n_low) * 1e3
echo swing_mv = $&swing_q
echo swing_mv = $&swing_q_n

* DELAY: CK to Q, rising at 4.5 ns and falling at 5.5 ns
meas tran q_rise trig clock_diff val=0 rise=1 td=4.4n targ output_diff val=0 rise=1 td=4.4n
meas tran q_fall trig clock_diff val=0 rise=1 td=5.4n targ output_diff val=0 fall=1 td=5.4n
let q_rise_ps = q_rise * 1e12
let q_fall_ps = q_fall * 1e12
echo delay_ps = $&q_rise_ps
echo delay_ps = $&q_fall_ps

* SUPPLY: the mean over three whole output periods
meas tran dut_current avg i(vccdut) from=0.5n to=6.5n
let supply_current = -dut_current * 1e3
echo supply_ma = $&supply_current

* DIVISION
* A run divides if each of 4 output periods after 8 clock periods of settling lasts two clock periods within 2%, and
* Q and Q_N each swing by 250 mV within it. The clock's edges take a fifth of its period. Checks at 10 and 20 GHz
* come first, then the fmax search: a check that 5 GHz divides and six halvings of 5 to 65 GHz, whose highest point
* (64.06 GHz) lies above the 60 GHz of the stretch row. The runs at the highest supply judge headroom only, so they
* leave the division out.
set low = 5
set high = 65
set floor_met = 0
let run = 0
if supply < 2.55
  let runs = 9
end
while run < runs
  if run eq 0
    set frequency = 10
  end
  if run eq 1
    set frequency = 20
  end
  if run eq 2
    set frequency = $low
  end
  if run gt 2
    let middle_frequency = ($low + $high) / 2
    set frequency = $&middle_frequency
  end
  let period = 1e-9 / $frequency
  let edge = period / 5
  let width = period / 2 - edge
  let start = 200p - edge / 2
  let window = 200p + 8 * period
  let stop = window + 10 * period
  let limit = period / 50
  set stop = $&stop
  alter @vck[pulse] = [ $&vlow $&vhigh $&start $&edge $&edge $&width $&period ]
  alter @vck_n[pulse] = [ $&vhigh $&vlow $&start $&edge $&edge $&width $&period ]
  tran $&limit $stop 0 $&limit

  * rising zero crossings of Q - Q_N after the settling, counted on the samples, so that no measure fails
  let output_diff = v(q) - v(q_n)
  let above = output_diff ge 0
  let points = length(above)
  let last = points - 1
  let before = points - 2
  let starts = above[1,$&last] gt above[0,$&before]
  let late = time[0,$&before] gt window
  let crossings = mean(starts * late) * last
  let divides = crossings gt 4.5
  let cycle = 1
  while divides and cycle le 4
    let next = cycle + 1
    meas tran opening when output_diff=0 rise=$&cycle td=$&window
    meas tran closing when output_diff=0 rise=$&next td=$&window
    meas tran q_top max v(q) from=$&opening to=$&closing
    meas tran q_bottom min v(q) from=$&opening to=$&closing
    meas tran q_n_top max v(q_n) from=$&opening to=$&closing
    meas tran q_n_bottom min v(q_n) from=$&opening to=$&closing
    let length_met = abs(closing - opening - 2 * period) le 0.04 * period
    let divides = length_met and (q_top - q_bottom ge 0.25) and (q_n_top - q_n_bottom ge 0.25)
    let cycle = cycle + 1
  end

  if run lt 2
    echo divides = $&divides
  end
  if run eq 2
    if divides
      set floor_met = 1
    end
  end
  if run gt 2
    if divides
      set low = $frequency
    else
      set high = $frequency
    end
  end
  let run = run + 1
end

if runs gt 0
  if $floor_met eq 1
    echo fmax_ghz = $low
  else
    echo fmax search: the divider does not divide at 5 GHz
  end
end
.endc
.end
