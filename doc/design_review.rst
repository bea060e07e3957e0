Design review
=============

The review of the architecture before any work gave R1 to R12, and R16 and R18 from the same review were taken up
with the bias cell. The cases S1 to S4 came from a second reading of the plan and the specification, D1 to D5 from
the work on the first cells, D6 to D10 from a measurement of the first two drawn cells with klayout.db, OpenROAD and
ngspice, D11 to D14 from the bandgap bias cell, D15 and D16 from characterisation, D17 from the routed block,
D18 to D21 from the latch, D22 from the divide-by-2, R19 from the architecture's third review, and D23 and D24
from the latch redrawn without R_G, D25 and D26 from a reading of the views and measures with planted defects,
and D27 from a reading of the documents.
Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.
"Not built yet" names what will cover the row once the part exists, and every such part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A latch with its clock pair at the common levels saturates (VCE 0.10 V) and a divider of two does not divide
       at 60 GHz.
     - blocks the latch, divider, flip-flop, slice
     - Latch, divider and flip-flop are two-level cells with two clock followers inside and no R_D.
     - the logic check of osv_latch_1 and osv_div2_1 at typ and slow on the extracted cells; latch_vbc_max and
       div2_vbc_max over every HBT, met at typ and slow (R19); div2_divides and div2_fmax on the extracted divider
       (figures in its notes and datasheet); the dff bench is not built yet
   * - R2
     - Follower sinks and a buffer tail see more than 1.32 V of VDS at 2.625 V and 125 C.
     - blocks vds_max_v
     - Followers inside cells pull down through rppd; the buffer's R_D is
       sized at 2.625 V and 125 C (two segments of 2.7 by 3.1 um of rppd, 648 ohm).
     - buf_vds_max at both corners: 1.03 V (typ) and 1.10 V (slow) at 2.625 V, and the datasheet of osv_buf_1
   * - R3
     - At one VBIAS a two-level tail carries 6 to 10% less than a buffer tail.
     - degrades
     - The spread is stated; each cell's swing rows hold it.
     - buf_swing and bias_tail_error: +5.2% (typ) and -7.8% (slow) on the replica tails, `signoff run` of the
       bandgap commit; both datasheets state the measured currents
   * - R4
     - A 0.4 V floor on the transient VCE fails a correct latch at its clock edges.
     - blocks the first specification
     - Saturation is judged on settled samples, since R19 by the forward base-collector voltage (vbc_max_v);
       vce_min_transient_v is printed and gates nothing.
     - buf_vbc_max and latch_vbc_max (benches/buf.sp and benches/latch.sp print both figures); the datasheets of
       osv_buf_1 and osv_latch_1 give each HBT's largest settled VBC. The latch's lowest transient VCE is 0.464 V (typ) and
       0.388 V (slow), under the floor that its settled samples meet.
   * - R5
     - Shared rails carry more than their rating; the slice had no straps.
     - degrades lifetime and supply
     - Metal1 and Metal5 rails, ratings halved for 125 C, straps at most 10 um apart, a rail-current check.
     - tools/rail_current.py on the routed block in `make block` (worst segment 0.786 mA, 0.296 mA in Metal1) and
       tests/test_rail_current.py; the slice's rc bench is not built yet
   * - R6
     - The paired rule-table test cannot flag the npn13G2 rows; npn13G2.a cannot fire.
     - blocks part of the rule table's proof
     - A separate device table, compared shape by shape with the kit's device for Nx = 1 to 10.
     - tests/test_npn.py (the comparison and the table's own checks); sign-off's lvs reads every drawn npn13G2 back;
       tests/test_rule_pairs.py, where 109 of 112 past structures draw their own marker and
       npn13G2.a, Cnt.b1 and Rsil.c are listed misses (doc/rules.rst)
   * - R7
     - A datasheet check against sign-off's run figures fails in every fault copy.
     - blocks CI
     - The table check compares the datasheet's stated parameters with the CDL and the parameter table only.
     - tests/test_cdl.py (CDL against the table) and tests/test_datasheet.py (each stated parameter against both);
       the fault datasheet_tail, caught by `make check-datasheets` in sign-off's faults check
   * - R8
     - A self-biased reference starts from an ideal zero state and proves nothing about its start-up path.
     - degrades: a dead bias rail
     - The start-up bench starts from the dead state with a 1 ms ramp and 1 nA leaks. Our bias cell has no
       state without current (D4), which the bench must still show.
     - bias_starts at typ and slow (benches/bias.sp), and the fault bias_no_startup, which sign-off's faults check
       catches on bias_starts
   * - R9
     - Contacts spread evenly are not moved by a smaller Cnt.b, so the spacing fault is not caught.
     - not shown
     - Contact and via rows are drawn at exactly the table's pitch, group centred.
     - the rule_grid_step fault, caught by drc in every `make test`; tests/test_template.py measures every drawn
       row of cuts against the table's pitch, and again with each space rule a grid step smaller
   * - R10
     - Metal1 over the ring shorts a gate to VEE.
     - minor
     - Gates and drains leave the ring on Metal2 and above.
     - lvs of every cell
   * - R11
     - The flow platform's tracks swap the Metal2 and Metal3 pitches; its fill comes after routing.
     - minor
     - Our own OpenROAD script makes tracks from the technology LEF and fills before routing.
     - sign-off's routed check on flow/block: every row cell used, the kit's DRC clean, 161 devices matched by LVS
   * - R12
     - The unit current was open.
     - minor
     - 1 mA, at 92% of the peak fT at typ.
     - benches/ft.py: 292.5 GHz at 1 mA and 319 GHz at 2 mA (typ), 193 GHz at 1 mA and 200.5 GHz at 1.5 mA
       (slow), with gm over the input capacitance within 0.6% (row ft_agreement)
   * - S1
     - An rsil load is 1.50 times larger at slow than at typ (449.8 against 300.6 ohm for 2 by 86 um,
       tests/cases/rsil_ratio_typ.sp and rsil_ratio_slow.sp). With full tracking of rsil the unit current falls 33%
       at slow, outside bias_tail_error, and a reference that holds the current lets the swing grow to 450 mV.
       The 24% and 354 mV first given here came from runs whose decks were not kept and could not be reproduced.
     - blocks the swing rows at slow
     - Loads and reference are both rppd, so the swing follows the bandgap voltage only; the buffer's bench takes
       VBIAS from the extracted osv_bias_1 at the same corner.
     - buf_swing (303 and 290 mV) and the project's row buf_tail_current (1.052 and 0.924 mA), `make test` at
       a8f171f
   * - S2
     - Two constant 1 mA sinks give 99.2 mV (typ) and 95.7 mV (slow) across a 100 ohm termination, not 250 mV
       (two npn13G2 followers into 100 ohm, tests/cases/ef_two_sinks_typ.sp and ef_two_sinks_slow.sp).
     - blocks ef_swing
     - One sink of about 2.7 mA steered to the falling output by a lower pair.
     - not built yet: the emitter-follower stage's bench
   * - S3
     - A settling time measured to the end of its own run passes a bias cell that has not started.
     - degrades: a slow or dead bias
     - The bias bench takes VBIAS's final value from a separate operating point of the started cell and fails
       where VBIAS never reaches it.
     - bias_starts and bias_settle (5.55 ns typ, 9.28 ns slow); a run that never settles prints no settle_ns, and
       the row then fails
   * - S4
     - Metal1 takes 29% of a joined rail's current (38% at its sheet resistance's low end), not the 20% that the
       3 mA limit assumed, so 2.1 mA is the pair's real limit.
     - degrades lifetime
     - The rail-current check splits each segment's current by width over sheet resistance and judges each metal.
     - tests/test_rail_current.py, with cases just inside and past 1.59 mA, where Metal1 reaches its rating
   * - D1
     - An rsil load of 0.5 um holds one contact per head, 0.15 mA at 125 C, against a 1.1 mA branch; a wide enough
       rsil would be about 90 um long. Single vias on the emitter and collector wires carried the whole branch.
     - degrades lifetime
     - Every connection is sized for its current (doc/template.rst, Current ratings); loads are rppd.
     - the generator's sizing; no own check yet
   * - D2
     - buf_fmax: the extracted buffer reaches 22.6 GHz (typ) and 13.7 GHz (slow), against 30 GHz; the output time
       constant is about 13 ps at slow with the specified load of two inputs and 10 fF.
     - blocks buf_fmax
     - None yet. The wiring adds only 2.5 fF to each output, so the load is the devices'; a faster buffer needs more
       current for the same swing or another output stage.
     - buf_fmax, pending with its figures
   * - D3
     - An R_E of about 100 ohm in the ring does not fit with a source strap for 1.2 mA.
     - minor
     - R_E is a 15 ohm rppd as wide as the fingers, under them.
     - lvs and the buffer's bench
   * - D4
     - The bias cell's output follower and divider conduct as soon as VCC rises, so the cell has no state without
       current and no separate start-up device. The bandgap cell keeps this.
     - changes the architecture
     - The start-up bench still runs from the dead state. What lifts VBIAS from the dead state is R_L, the load of
       Q5 that pulls the follower's base up, and the fault bias_no_startup cuts it.
     - bias_starts; the fault bias_no_startup, caught on bias_starts by `signoff run`
   * - D5
     - An rppd head holds one contact row only (Rppd.c is a minimum and a maximum), so a resistor's width, not its
       head, sets its contact count.
     - minor
     - R_D is 2.7 um wide, the loads 3 um.
     - drc of every cell
   * - D6
     - The buffer's inputs had no via access point. Its Metal3 and Metal4 crossing lay over both pins, as
       obstruction, and its drain strap and emitter bar took the Metal2 above and below them. OpenROAD reads such a
       LEF without a warning.
     - blocks routing
     - The pair is centred between the two input tracks, each input takes a Metal3 track of its own and the emitter
       tap runs on Metal4. Every signal pin must show two via access points to OpenROAD's pin_access.
     - tests/test_pin_access.py: 6 points on A and 3 on A_N in each of the four orientations; the old LEF gives 0
   * - D7
     - The emitter bar was tapped at one end, so one emitter saw 5.8 um more of it, and the inputs ran 5.9 um side
       by side on two metals, each over the other's pin.
     - degrades: a systematic offset
     - The bar is tapped on the pair's axis and the inputs neither cross nor pass over each other's pin.
     - lvs; buf_swing gives 318.6 and 319.4 mV on the two outputs at typ (`make test` at 2bca68e)
   * - D8
     - Inner nets carried no labels, so the extracted netlist named them by position and a bench under a layout
       fault could not probe them.
     - minor
     - Every inner net is labelled with its schematic name in the cell's top level.
     - lvs, with the extracted netlists naming e, d, dm and s in the buffer
   * - D9
     - The 15-finger tail ran at a low overdrive and its ring set the buffer's width (23.04 um).
     - minor: area
     - 10 fingers, the fewest that the halved Metal1 rating (8) and a one-fifth replica of the same finger allow.
       The replica has 2 fingers on an R_E of 0.6 um, which gives 4.997 times its current in the unit tail.
     - buf_tail_current (1.106 mA typ, 0.891 mA slow, `make test` at 2bca68e); tests/cases/replica_ratio.sp and
       tail_saturation.sp; the buffer is 20.64 um wide
   * - D10
     - Q_D's collector and R_REF's head in the bias cell took 0.24 mA from VCC through one Via2 and one Via3,
       against the halved rating of 0.2 mA each.
     - degrades lifetime
     - One via-stack generator sizes every stack for its current.
     - the generator's sizing; no own check of via counts yet
   * - R16
     - Unbiased thin-oxide tails see 2.0 to 2.2 V of VDS at 2.625 V until VBIAS comes up.
     - degrades
     - The follower's base pull-up lifts VBIAS with VCC, to 0.45 V (typ) and 0.50 V (slow) when VCC passes 1.6 V.
     - the project's row bias_startup_vds: a buffer tail and a two-level tail on the rail see at most 1.03 V (typ)
       and 1.10 V (slow) on the 1 ms ramp to 2.625 V
   * - R18
     - The replica's HBT at one fifth of the unit current leaves its tail 1.39 V less the R_E drop and a settled
       VCE of 0.43 V at slow.
     - minor
     - No replica half circuit with an R_D remains. The replica tails hang from the core's emitters and the
       amplifier's, two VBE below VCC.
     - bias_vds_max (1.01 V typ, 1.20 V slow at 2.625 V) and bias_vbc_max (0.044 V highest, slow, `make test`
       at commit 1530ff7)
   * - D11
     - A bias cell that holds one VBE on its replica makes the swing follow VBE: 321 mV at typ and 286 mV at slow.
     - degrades: the swing over temperature
     - A bandgap core (Q_N of 8 emitters against Q1, R1 and R_C of one rppd) sets the replica tails' current, so
       the loads drop a fixed fraction of a bandgap voltage.
     - the project's row buf_swing_temperature: 303.5, 303.2 and 298.0 mV (typ) and 301.3, 298.7 and 290.3 mV
       (slow) at -40, 25 and 125 C
   * - D12
     - While VCC rises the core is starved and the amplifier is off. With R_L from VCC and no clamp, Q1 and Q5
       saw 1.44 and 1.51 V of VCE at VCC of 1.5 to 1.9 V, and the follower settled at 1.46 V (schematic runs whose
       decks were not kept).
     - blocks bias_vce_max
     - R_X is 9 um, R_L hangs from its midpoint and the clamp R_Q holds C1 near CN.
     - bias_vce_max: 1.20 V (typ) and 0.98 V (slow) at 2.625 V
   * - D13
     - The extracted regulation loop without a dominant pole had a phase margin of -7 to -74 degrees (runs whose
       decks were not kept).
     - blocks the bias cell
     - R_I and the gate capacitor C_D on VBIAS set the dominant pole.
     - bias_phase_margin (95.1 and 108.4 degrees) and bias_phase_margin_loaded, with the step response's
       overshoot and rise time as a second computation (benches/bias_loop.py)
   * - D14
     - The first bias cell's VBIAS was not within 1% of its operating point 3 us after a 10 ns ramp at typ; the
       cause was not found.
     - degrades: a slow bias
     - The bandgap cell replaced that cell, so the cause stays unknown.
     - bias_settle: 5.55 ns (typ) and 9.28 ns (slow)
   * - D15
     - Sign-off's leakage check reads the power of every voltage source of the run, so the buffer's leakage came
       out as 4.50 mW at typ, its own 2.62 mW and the fixture's bias cell's 1.87 mW.
     - blocks arcs
     - The fixture's bias cell runs from a controlled copy of VCC, which is no voltage source, and the buffer's
       own supply current is its Liberty leakage.
     - arcs: leakage of both states at typ and slow; tests/test_datasheet.py holds it to the buffer bench's supply
       current that the datasheet states
   * - D16
     - A differential input is two Liberty pins, and STA times each net of the pair apart.
     - minor
     - Y = A and Y_N = A_N, each arc positive unate from its own input, and `legal = "A ^ A_N"` makes sign-off
       switch the pair together.
     - liberty and arcs at typ and slow; logic
   * - D17
     - The detailed router stops with DRT-0206 on VBIAS pins that abut one another, so it cannot join the rows'
       VBIAS rails as the architecture planned.
     - changes the architecture
     - VBIAS is a special net. A fixed osv_fill_2 at the left end of each row carries a Metal4 strap with a Via3
       onto each row's rail. osv_fill_4 there shorted VCC to VEE through its rail stacks' Metal4.
     - sign-off's routed check (LVS of the block)
   * - D18
     - In hold, the upper pair that is off carries almost no current, its emitter floats up to its base less a
       small-current VBE, and the settled VCE of its conducting side falls under 0.4 V. On the schematic with a
       clock pair that switched fully it settled at 0.43 V at slow only with a share of the tail left in that pair.
     - blocks latch_vce_min
     - Each clock emitter had R_G, so that the clock pair left a few percent of the tail in the upper pair that is
       off. Withdrawn under R19, which judges saturation by the forward VBC that this device meets with no share.
     - latch_vbc_max at typ and slow, and the latch's notes
   * - D19
     - The characteriser measured a clock-to-Q edge between the levels of other phases, while sign-off measures it
       from where the output stood. A held 1 stands 40 mV low (D18), so the falling CK to Q delay came out 11.98 ps
       against 16.56 ps in sign-off.
     - blocks arcs
     - Each clocked edge runs from the level held just before CK rises to the level it settles at.
     - arcs at typ and slow, every CK to Q and CK to Q_N table within 5% or 2 ps
   * - D20
     - A hold trial that let a held output move by half of its own swing passed at offsets where sign-off finds the
       latch disturbed, because sign-off allows half the gap between the output levels of the configuration
       (75 mV).
     - blocks arcs
     - The characteriser reads that gap from the sign-off configuration and allows half of it.
     - arcs: hold of both D edges at typ and slow
   * - D21
     - The characteriser holds VBIAS ideal at the bias cell's own operating point in the latch runs, where sign-off
       drives it from the bias cell.
     - minor
     - None. The arcs check compares each table with sign-off's own runs on the bias cell.
     - arcs at typ and slow
   * - D22
     - With R_G of 295 ohm the clock pair leaves about 12% of the tail in the upper pair that is off, and a held
       output with D against it swings less. The divider's slave always holds against its data, and its outputs
       swung 240 mV at typ, under its own 250 mV rule at every frequency. With R_G of 237 ohm the latch's held
       swing was still 236 mV at slow.
     - blocks div2_swing and div2_fmax
     - The latch bench samples both held states with D against them. R_G is removed under R19: the held swing is
       331.4 mV at typ and 319.2 mV at slow, and the divider 320.6 mV or more at slow (`make test` at commit 1530ff7).
     - latch_swing and div2_swing at typ and slow
   * - R19
     - The settled-VCE row judged a device that carries no current. In the upper pair that is off, the side with its
       base high and collector low sits at its small-current VBE less the swing, 0.37 V at slow. R_G kept 4.7 to
       8.4% of the tail in that pair to meet the row and cut the held swing to 258 mV at slow.
     - blocks the latch's held swing
     - The rows bound the largest settled forward VBC at the terminals to 0.4 V on every HBT in every state that
       the bench drives, and R_G is removed. The conducting devices sit at VBC equal to the swing.
     - latch_vbc_max, div2_vbc_max, buf_vbc_max and bias_vbc_max at typ and slow: at most 0.333 V (latch), 0.334 V
       (divider), 0.304 V (buffer) and 0.044 V (bias cell); held swing 331.4 and 319.2 mV; tail share in the pair
       that is off 0.012% and 0.12% (tests/cases/latch_tail_share.sp), `make test` at commit 1530ff7
   * - D23
     - Q carried 10.4 fF of wiring and Q_N 9.0 fF, because Q_N's collectors lay at both ends of the row. In the
       divider CK carried 3.2 fF against 11.4 fF on CK_N, Q 21.1 against 15.7 fF and QM 14.0 against 20.8 fF. Q and
       Q_N, and the divider's clock and output pins, lay out of template order.
     - degrades: duty-cycle error and offset
     - The latch is redrawn with its loads on the axis, each output's collectors beside its own load, the data
       inputs and the hold pair's bases crossing under the row in a mirrored channel, and its ports as pins on
       their risers and stubs only. The divider mirrors its master, routes on Metal5 tracks of a fixed plan, and
       keeps the wide-metal space to wide metal only.
     - `make balance` (tools/pair_balance.py, tests/test_pair_balance.py): every pair of the latch and the divider
       within 10% but the latch's EA and EB (13.5%, listed in signoff/pending); tests/test_pin_access.py in four
       orientations; the routed block
   * - D24
     - Without R_G the falling clock moves a held output by up to 97 mV at typ with 5 fF of load before the hold
       pair takes the tail, more than the 75 mV that a hold trial allows, so the hold search judged from where the
       output stood failed at every offset. Judged against a run in which D stays at 20 fF, the hold table at slow
       came out 2 ps short of where sign-off, which simulates constraints at 5 fF, finds the latch still disturbed.
     - blocks arcs
     - A hold trial is judged against the run in which D stays, and setup and hold are found at the lightest load
       of the tables. The hold search runs to 75 ps.
     - arcs: hold of both D edges at typ and slow; tests/test_char.py
   * - D25
     - The fillers' VBIAS was an inout pin in Liberty and Verilog, so OpenSTA counted every filler as a driver of
       VBIAS (75 on the routed block). D_N had no setup or hold, and no pin stated the tables' ranges.
     - degrades a user's timing
     - A filler's VBIAS is an input with the rail's own extracted capacitance. D_N takes D's checks with the rising
       and falling tables exchanged. Every signal pin states max_transition and every output max_capacitance.
     - tests/test_sta.py (one driver of VBIAS at both corners); tests/test_char.py; arcs, 198 items at typ and slow
   * - D26
     - Seven planted defects passed every test (a datasheet's corners exchanged, a held swing read while
       transparent, a wide period tolerance, a doubled bandwidth factor, a transposed constraint table, the
       divider's and the latch's leakage states mixed), the latch's "!CK & !D" leakage was read while CK was
       high, an ngspice error on standard error passed, and a missing Liberty index read as the first point.
     - degrades: wrong figures pass
     - Each defect gets a test that fails on it, the three faults are repaired, and a test that only repeated
       sign-off's rebuilt check is gone.
     - tests/test_planted.py (each planted patch of tests/cases applied to a copy fails its named tests);
       tests/test_char.py, tests/test_spice.py, tests/test_ft.py
   * - D27
     - With CK and CK_N standing at one level the divider oscillates on its own.
     - degrades: a stopped clock
     - None in the circuit. Its datasheet asks for a stopped clock at full CML levels.
     - no run of the project
