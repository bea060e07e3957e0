osv_buf_1 swing, headroom, delay, supply and fmax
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
* Bits of 200 ps alternate from 0, each 20 ps edge centred on a multiple of 200 ps.
vin in 0 pulse({vdd-0.3} {vdd} 190p 20p 20p 180p 400p)
vin_n in_n 0 pulse({vdd} {vdd-0.3} 190p 20p 20p 180p 400p)
xdriver in in_n a a_n vcc 0 vbias osv_buf_1

* DUT AND LOADS
xdut a a_n y y_n vccdut 0 vbias osv_buf_1
xload1 y y_n load1 load1_n vcc 0 vbias osv_buf_1
xload2 y_n y load2 load2_n vcc 0 vbias osv_buf_1
cy y 0 10f
cy_n y_n 0 10f

.control
tran 1p 2.2n 0 0.5p

let vce_qr = v(y_n) - v(xdut.e)
let vce_ql = v(y) - v(xdut.e)
let vbc_qr = v(a) - v(y_n)
let vbc_ql = v(a_n) - v(y)
let vds_tail = v(xdut.d) - v(xdut.s)
let input_diff = v(a) - v(a_n)
let output_diff = v(y) - v(y_n)

* EXTREMES OVER THE RUN
meas tran qr_peak max vce_qr
meas tran ql_peak max vce_ql
meas tran tail_peak max vds_tail
meas tran qr_dip min vce_qr
meas tran ql_dip min vce_ql

* SETTLED SAMPLES
* Each of the 11 bits is sampled where the source starts its next edge, 10 ps before that edge's centre, which the
* DUT has not yet seen.
* The forward base-collector voltage of each HBT is judged on these samples only.
let qr_settled = -1e3
let ql_settled = -1e3
let bit = 0
while bit < 11
  let sample_time = 200p * (bit + 1) - 10p
  unlet qr_sample ql_sample
  meas tran qr_sample find vbc_qr at=$&sample_time
  meas tran ql_sample find vbc_ql at=$&sample_time
  if qr_sample > qr_settled
    let qr_settled = qr_sample
  end
  if ql_sample > ql_settled
    let ql_settled = ql_sample
  end
  let bit = bit + 1
end

* SWING
meas tran y_high find v(y) at=1.99n
meas tran y_low find v(y) at=2.19n
meas tran y_n_high find v(y_n) at=2.19n
meas tran y_n_low find v(y_n) at=1.99n

* DELAY
meas tran rise_delay trig input_diff val=0 rise=1 td=1.75n targ output_diff val=0 rise=1 td=1.75n
meas tran fall_delay trig input_diff val=0 fall=1 td=1.95n targ output_diff val=0 fall=1 td=1.95n

* SUPPLY
meas tran dut_current avg i(vccdut) from=0.4n to=2.0n

* FIGURES
let swing_y = (y_high - y_low) * 1e3
let swing_y_n = (y_n_high - y_n_low) * 1e3
let supply_current = -dut_current * 1e3
let rise_ps = rise_delay * 1e12
let fall_ps = fall_delay * 1e12
echo swing_mv = $&swing_y
echo swing_mv = $&swing_y_n
echo vce_max_v = $&qr_peak
echo vce_max_v = $&ql_peak
echo vbc_max_v = $&qr_settled
echo vbc_max_v = $&ql_settled
echo vce_min_transient_v = $&qr_dip
echo vce_min_transient_v = $&ql_dip
echo vds_max_v = $&tail_peak
echo supply_ma = $&supply_current
echo delay_ps = $&rise_ps
echo delay_ps = $&fall_ps

* FMAX
* The first run checks that 10 GHz passes, and eight halvings of 10 to 200 GHz follow. The source's
* edges shrink to a fifth of the period, because 20 ps edges leave no square wave above 25 GHz.
* Vectors made after a tran are lost with its plot at the next one, so the search state is kept in variables. The
* runs at the highest supply judge headroom only, so they leave the search out.
if supply > 2.55
  quit
end
set frequency = 10
set low = 10
set high = 200
set checking = 1
set floor_met = 0
repeat 9
  let period = 1e-9 / $frequency
  let edge = period / 5
  let width = period / 2 - edge
  let start = 200p - edge / 2
  let stop = 200p + 12 * period
  let window = stop - 2 * period
  let limit = period / 100
  set stop = $&stop
  set window = $&window
  alter @vin[pulse] = [ $&vlow $&vhigh $&start $&edge $&edge $&width $&period ]
  alter @vin_n[pulse] = [ $&vhigh $&vlow $&start $&edge $&edge $&width $&period ]
  tran $&limit $stop 0 $&limit

  meas tran y_top max v(y) from=$window to=$stop
  meas tran y_bottom min v(y) from=$window to=$stop
  meas tran y_n_top max v(y_n) from=$window to=$stop
  meas tran y_n_bottom min v(y_n) from=$window to=$stop
  let met = (y_top - y_bottom ge 0.25) and (y_n_top - y_n_bottom ge 0.25)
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
  echo fmax search: an output swings under 250 mV at 10 GHz
end
.endc
.end
