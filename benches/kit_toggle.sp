sg13g2_dfrbp_1 toggle flop beside osv_div2_1: fmax of each by one rule, the flop's clock-to-Q, and the ratio
.option noinit
.csparam vhigh={vdd}
.csparam vlow={vdd-0.3}

* OUR DIVIDER
* Driven and loaded as in the divider's own bench. Its clock stands still until its own search.
vcc vcc 0 {vdd}
xbias vcc 0 vbias osv_bias_1
vck ck_in 0 pulse({vdd-0.3} {vdd-0.3} 0 20p 20p 1n 2n)
vck_n ck_in_n 0 pulse({vdd} {vdd} 0 20p 20p 1n 2n)
xdriver ck_in ck_in_n ck ck_n vcc 0 vbias osv_buf_1
xdut ck ck_n q q_n vcc 0 vbias osv_div2_1
xload1 q q_n load1 load1_n vcc 0 vbias osv_div2_1
xload2 q_n q load2 load2_n vcc 0 vbias osv_div2_1
cq q 0 10f
cq_n q_n 0 10f
.ic v(q)={vdd-0.3} v(q_n)={vdd} v(load1)={vdd-0.3} v(load1_n)={vdd} v(load2)={vdd-0.3} v(load2_n)={vdd}

* KIT TOGGLE FLOP
* The kit's cells run at 1.2 V at typ and 1.08 V at slow, so their supply is 1.2 + 0.96 * (vdd - 2.5).
.param vkit={1.2 + 0.96 * (vdd - 2.5)}
.csparam vkit={vkit}
* The kit's supply rises in the first 200 ps, because the operating point of its flop beside our divider does not
* converge at full supply.
vkit kit_vdd 0 pwl(0 0 200p {vkit})
vkit_reset kit_reset_b 0 pwl(0 0 300p 0 350p {vkit})
vkit_clk kit_clk 0 pulse(0 {vkit} 1n 50p 50p 950p 2n)
xkit kit_q kit_q_n kit_clk kit_q_n kit_reset_b kit_vdd 0 sg13g2_dfrbp_1
ckit_q kit_q 0 5.6f $ two sg13g2_dfrbp_1 CLK pins, 2.8 fF each in the typ Liberty
ckit_q_n kit_q_n 0 5.6f $ the same, and the flop's own D pin

.control
* Vectors made after a tran are lost with its plot at the next one, so the searches' state is made here first.
let period = 0
let settle = 0
let divides = 0
let cycle = 0

* OUR DIVIDER'S FMAX
* The rule and the search of the divider's own bench: each of 4 output periods after 8 clock periods lasts two clock
* periods within 2%, and Q and Q_N each swing by 250 mV within it. A check that 5 GHz divides and six halvings of 5
* to 65 GHz, with edges of a fifth of the period. The kit flop's clock stands still meanwhile.
set frequency = 5
set low = 5
set high = 65
set checking = 1
set our_floor_met = 0
repeat 7
  let period = 1e-9 / $frequency
  let edge = period / 5
  let width = period / 2 - edge
  let start = 200p - edge / 2
  let settle = 200p + 8 * period
  let stop = settle + 10 * period
  let limit = period / 50
  set stop = $&stop
  alter @vck[pulse] = [ $&vlow $&vhigh $&start $&edge $&edge $&width $&period ]
  alter @vck_n[pulse] = [ $&vhigh $&vlow $&start $&edge $&edge $&width $&period ]
  tran $&limit $stop 0 $&limit

  let output_diff = v(q) - v(q_n)
  let above = output_diff ge 0
  let points = length(above)
  let last = points - 1
  let before = points - 2
  let starts = above[1,$&last] gt above[0,$&before]
  let late = time[0,$&before] gt settle
  let crossings = mean(starts * late) * (points - 1)
  let divides = crossings gt 4.5
  let cycle = 1
  while divides and cycle le 4
    let next = cycle + 1
    meas tran opening when output_diff=0 rise=$&cycle td=$&settle
    meas tran closing when output_diff=0 rise=$&next td=$&settle
    meas tran q_top max v(q) from=$&opening to=$&closing
    meas tran q_bottom min v(q) from=$&opening to=$&closing
    meas tran q_n_top max v(q_n) from=$&opening to=$&closing
    meas tran q_n_bottom min v(q_n) from=$&opening to=$&closing
    let length_met = abs(closing - opening - 2 * period) le 0.04 * period
    let divides = length_met and (q_top - q_bottom ge 0.25) and (q_n_top - q_n_bottom ge 0.25)
    let cycle = cycle + 1
  end

  if $checking eq 1
    if divides
      set our_floor_met = 1
    end
    set checking = 0
  else
    if divides
      set low = $frequency
    else
      set high = $frequency
    end
  end
  let middle_frequency = ($low + $high) / 2
  set frequency = $&middle_frequency
end
set our_fmax = $low
alter @vck[pulse] = [ $&vlow $&vlow 0 20p 20p 1n 2n ]
alter @vck_n[pulse] = [ $&vhigh $&vhigh 0 20p 20p 1n 2n ]

* KIT FLOP'S FMAX AND CLOCK TO Q
* The first run checks that 1 GHz divides and measures clock-to-Q there, and four halvings of 1 to 8 GHz
* follow. A toggle flop needs a clock-to-Q delay within every clock period, and no CLK to Q arc of sg13g2_dfrbp_1
* in the 1.2 V or 1.08 V Liberty is under 170 ps, so 8 GHz (125 ps) is out of reach. Clock edges run from 0 to 100%
* in a fifth of the period or 50 ps, whichever is shorter. Vectors made after a tran are lost with its plot at the
* next one, so the search state is kept in variables.
set frequency = 1
set low = 1
set high = 8
set checking = 1
set floor_met = 0
repeat 5
  let period = 1e-9 / $frequency
  let edge = period / 5
  if edge gt 50p
    let edge = 50p
  end
  let width = period / 2 - edge
  let begin = 1n
  let settle = begin + 8 * period
  let stop = settle + 10 * period
  * Steps of a fiftieth of the period keep each run short beside our divider's netlist. Clock-to-Q at the floor
  * then reads up to 2 ps off a run at 2 ps steps.
  let limit = period / 50
  set stop = $&stop
  alter @vkit_clk[pulse] = [ 0 $&vkit $&begin $&edge $&edge $&width $&period ]
  tran $&limit $stop 0 $&limit

  * KIT TOGGLE FLOP LEVELS
  set output = v(kit_q)
  let low_level = 0
  let high_level = vkit

  * DIVISION CHECK
  * The output divides when each of the 4 output periods after the settling time lasts two clock periods within 2%,
  * and the output passes below 10% and above 90% of its swing within each. The periods run between rising
  * crossings of the middle level. They are counted first, so that no meas fails on an output that stops.
  let middle = (low_level + high_level) / 2
  let bottom = low_level + 0.1 * (high_level - low_level)
  let top = low_level + 0.9 * (high_level - low_level)
  let above = $output ge middle
  let points = length(above)
  let last = points - 1
  let before = points - 2
  let starts = above[1,$&last] gt above[0,$&before]
  let late = time[0,$&before] gt settle
  let crossings = mean(starts * late) * (points - 1)
  let divides = crossings gt 4.5
  let cycle = 1
  while divides and cycle le 4
    let next = cycle + 1
    meas tran opening when $output=$&middle rise=$&cycle td=$&settle
    meas tran closing when $output=$&middle rise=$&next td=$&settle
    meas tran highest max $output from=$&opening to=$&closing
    meas tran lowest min $output from=$&opening to=$&closing
    let length_met = abs(closing - opening - 2 * period) le 0.04 * period
    let divides = length_met and highest gt top and lowest lt bottom
    let cycle = cycle + 1
  end

  * CLOCK TO Q AT THE FLOOR
  * Each Q edge is timed from the last clock edge before it, which holds while clock-to-Q is under a period.
  if $checking eq 1 and divides
    let half = vkit / 2
    meas tran q_rise when v(kit_q)=$&half rise=1 td=$&settle
    meas tran q_fall when v(kit_q)=$&half fall=1 td=$&settle
    let rise_launch = q_rise - period
    let fall_launch = q_fall - period
    meas tran clk_rise when v(kit_clk)=$&half rise=1 td=$&rise_launch
    meas tran clk_fall when v(kit_clk)=$&half rise=1 td=$&fall_launch
    let rise_ps = (q_rise - clk_rise) * 1e12
    let fall_ps = (q_fall - clk_fall) * 1e12
    echo kit_clk_to_q_ps = $&rise_ps
    echo kit_clk_to_q_ps = $&fall_ps
  end

  * BISECTION
  if $checking eq 1
    if divides
      set floor_met = 1
    end
    set checking = 0
  else
    if divides
      set low = $frequency
    else
      set high = $frequency
    end
  end
  let middle_frequency = ($low + $high) / 2
  set frequency = $&middle_frequency
end

if $floor_met eq 1
  echo kit_fmax_ghz = $low
else
  echo kit fmax search: sg13g2_dfrbp_1 does not divide at 1 GHz
end

* RATIO
if $our_floor_met eq 1
  echo div2_fmax_ghz = $our_fmax
end
if $floor_met eq 1 and $our_floor_met eq 1
  let ratio = $our_fmax / $low
  echo fmax_ratio = $&ratio
else
  echo fmax ratio: a search found no fmax
end
.endc
.end
