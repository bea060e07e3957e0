Row template
============

Every Osvena row cell sits on one site of our own, osv_cml, so that a block of them is placed and routed like
standard cells. The generator (osvena/template.py) derives every number below from the rule table,
rules/sg13g2_rules.csv, except the few design choices that the table marks as such.

Site and rails
--------------

=====================  ================================================================================
item                   value
=====================  ================================================================================
site                   osv_cml, 0.48 by 15.12 um (4 CoreSite heights, 36 Metal1 tracks of 0.42 um)
cell widths            whole multiples of 0.48 um, the Metal2 track pitch of the technology LEF
VEE rail               Metal1 1.2 um and Metal5 2.4 um wide, centred on the bottom edge
VCC rail               the same, centred on the top edge
rail stacks            a column of three vias on each level from Metal1 to Metal5, on interior pin tracks
VBIAS rail             Metal3, 0.5 um wide, across the cell, centre 2.52 um above the bottom edge
substrate tie          Activ in pSD under the VEE rail, 0.105 to 0.405 um above the edge, one contact row
signal pins            Metal2 on 0.48 um tracks, each true pin on a track left of its complement
=====================  ================================================================================

Rows flip as standard-cell rows do, so two rows share each rail. The tie's Activ stops 0.105 um short of the cell's
sides, which keeps pSD.c1 at a row's end and Act.b between abutted cells. osv_fill_1 is too narrow for a contacted
tie within that inset, so it carries the rails and VBIAS only; osv_fill_2 and osv_fill_4 carry the tie.

Keep-outs
---------

A flipped neighbour row's rail stacks may stand on any track along the shared rail. Inner Metal2 to Metal4 therefore
stays 0.765 um from a cell's top and bottom edges (the stack's pad plus Mn.b), and the build stops when a cell breaks
this. pSD, EXTBlock and SalBlock stay 0.21 um from a cell's left and right sides, half the largest of their spacings,
so that abutted cells keep them.

Guard rings and ties
--------------------

Every NMOS sits inside an unbroken ptap1 ring, 0.6 um of Activ with one contact row at the least contact pitch and
Metal1 over all of it. The ring's lower side lies on the row's substrate tie and shares its contacts. Gates and
drains leave the ring on Metal2 and above, and no poly crosses it. Each npn13G2's tie ring (Activ and pSD, drawn as
the kit's device) is contacted on all four sides and covered with Metal1; two transistors side by side share one tie
side, which the layout rules allow (npnG2.f). Metal1 straps join the HBTs' ties to the tail's ring below them.

Current ratings
---------------

The process specification rates metal, contacts and vias for 11 years at 105 C (section Maximum Current Densities)
and rppd for the same life (section Rppd). We halve every figure for 125 C and size each connection for the largest
current it carries, 1.2 mA in a unit branch. The buffer's tail carries 1.065 mA at typ and 2.625 V (`signoff sim` of
the extracted buffer and bias cell with the layouts of commit fd4b8a0), and 1.13 mA with the bias cell that held one
VBE.

=================  ================================================  ==============================
item               rating at 125 C                                   unit branch (1.2 mA) needs
=================  ================================================  ==============================
contact            0.15 mA                                           8 contacts
Via1 to Via4       0.2 mA                                            6 vias
Metal1             0.18 mA up to 0.36 um wide, else 0.5 mA per um    2.4 um
Metal2 to Metal5   0.3 mA up to 0.3 um wide, else 1 mA per um        1.2 um
rppd               0.6 mA per um                                     2 um, and 8 contacts in a row
=================  ================================================  ==============================

An rppd head holds one row of contacts only, because Rppd.c fixes the SalBlock to contact space at exactly 0.2 um.
The contact count across the head therefore sets a resistor's least width: 2.7 um for R_D and 3 um for a load.

Unit tail
---------

The unit tail has 10 fingers of 2.65 by 0.5 um (26.5 um in all) of thin-oxide sg13_lv_nmos with straight gates.
Its source resistor R_E is an rppd as wide as the fingers and of the least length, 9.1 by 0.5 um, laid between the
ring's lower side and the fingers, so that every source column drops straight into it and no source strap carries
the whole current. The gate strap lies above the fingers and is tapped at its left end, clear of the drain strap,
which runs over the ring's top side on Metal2, 1.2 um wide.

The finger count follows from the current rating, the operating point and the replica:

* Each inner source and drain column carries two fingers' current on Metal1 inside the 0.88 um gate pitch. At
  1.2 mA the halved Metal1 rating needs at least 8 fingers (0.3 mA and 0.6 um per column); 7 fingers need 0.69 um
  columns, which with M1.e no longer fit the pitch. The generator refuses a count that does not fit.
* Saturation sets no bound. At the slow corner, with the gate set for 1.2 mA at the buffer tail's VDS of 0.91 V
  (its vds_max_v at the slow corner and 2.375 V, `signoff sim` of the extracted buffer at 2bca68e), 6, 8 and 10 fingers keep
  94.8, 95.2 and 95.2% of the current when VDS falls by 0.3 V (tests/cases/tail_saturation.sp). The loss is the
  output conductance, not the triode region.
* The bias cell's replica is one fifth of a unit tail and must be made of the same finger, so the count is a
  multiple of five. 10 is the least such count of at least 8.

The buffer's width is set by its pair and loads with 8 or 10 fingers alike (20.64 um), so the two extra fingers cost
no area there.

A replica tail of the bias cell has 2 of the same fingers. Its R_E spans its own fingers (2.06 um) and is 0.6 um
long, so that it drops as much as the unit tail's R_E at one fifth of the current. At the least length of 0.5 um
the unit tail carried 4.92 times the replica's current at one gate voltage. With 0.6 um it carries 4.997 times
(typical corner, tests/cases/replica_ratio.sp).

Bias cell
---------

osv_bias_1 holds the swing, not the current. Its three tails (M1, M2 and M3) are replicas of one fifth of a unit
tail on VBIAS, and a bandgap core on two of them sets their current. Q_D, a diode from VCC, sets CN one VBE below
VCC. Q_N (8 emitters, diode-connected) and Q1 (1 emitter) hang from CN on the tails M2 and M1, joined at their
emitters by R1. The amplifier (Q4 and Q5 on M3) holds Q1's collector C1 at CN, so the core load R_C drops one VBE
of Q_D, and Q1 carries one fifth of a unit current less the ΔVBE term across R1. A tail then carries

    I = (VBE + (R_C / R1) ΔVBE) / R_C

and the loads, of the same rppd as R_C, drop a fixed fraction of the bandgap voltage. The amplifier's output C5
drives the follower Q6, whose emitter F feeds VBIAS through the divider R_A and R_B and the isolation string R_I.
The decoupling capacitor C_D on VBIAS sets the loop's dominant pole with R_I.

=========  ====================================  ==========================================================
device     value                                 role
=========  ====================================  ==========================================================
Q_D        npn13G2, 1 emitter                    diode from VCC to CN
Q_N        npn13G2, 8 emitters                   diode-connected, CN to EN
Q1         npn13G2, 1 emitter                    compares against Q_N, collector C1
R_C        rppd 4 x 0.5 by 2.8 um                core load, VCC to C1
R1         rppd 0.5 by 0.58 um                   ΔVBE resistor, EN to E1
R_Q        rppd 6 x 0.5 by 3.05 um               clamp, C1 to CN
Q4, Q5     npn13G2, 1 emitter each               amplifier on M3, bases C1 and CN
Q_C        npn13G2, 1 emitter                    diode load of Q4
R_L        rppd 3 x 0.5 by 3.19 um               load of Q5, from the midpoint XM of R_X
R_X        rppd 2 x 0.5 by 4.5 um                follower's collector string
Q6         npn13G2, 1 emitter                    follower, base C5, emitter F
R_A, R_B   rppd 2 x 0.7 by 2.26 um, 4 x 0.7 by   divider from F to VEE, tap VD
           3.355 um
R_I        rppd 5 x 0.5 by 3 um                  isolation, VD to VBIAS
C_D        sg13_lv_nmos 4 by 12 um               decoupling, gate on VBIAS
M1 to M3   2 fingers of the unit tail's finger   replica tails, R_E 2.06 by 0.6 um each
=========  ====================================  ==========================================================

The cell has no state without current. At power-up the tails carry nothing, Q5 is off and R_L pulls the follower's
base up, so VBIAS rises with VCC. It reads 0.45 V (typ) and 0.50 V (slow) when VCC passes 1.6 V on its 1 ms ramp,
and the tails on the rail see at most 1.03 V and 1.10 V of VDS on the way up (benches/bias.sp, `make test` at
a8f171f).
R_L is therefore the start-up path as well as the amplifier's load, and the fault bias_no_startup cuts it.

Three choices keep every HBT under 1.2 V while VCC rises, when the core is starved and the amplifier is off:

* R_L hangs from the midpoint of R_X, so the follower's base sits below VCC by the drop across R_X's upper half.
* R_X is 9 um of rppd, which keeps the follower's settled VCE below 1 V.
* The clamp R_Q holds C1 near CN while the core is starved. At regulation C1 equals CN, so it carries no current.

The bench benches/bias.sp runs the start-up (VCC over 1 ms from the dead state to the highest supply, with 1 nA from
each reference node to VEE and a buffer and a two-level tail on the rail) and the settling (VCC in 10 ns). Both take
VBIAS's final value from an operating point of the started cell at the same corner and supply. The VDS figures hold
for VCC ramped over 1 ms from the dead state, as the start-up bench ramps it. On the 10 ns ramp of the settling row a
buffer's tail and the amplifier's tail M3 pass 1.32 V while VBIAS rises, so the cells are rated for the slower ramp.

benches/bias_loop.py breaks the loop between F and R_A on the extracted netlist and reports the loop's phase margin
and unity-gain frequency with VBIAS unloaded and with the unit tails of 32 buffers on it. The step response of the
same broken loop checks both: its overshoot against the one that the phase margin predicts for a two-pole loop, and
the bandwidth of its 10% to 90% rise time against the unity-gain frequency. One osv_bias_1 serves at most 32 unit
tails, the load of its loop-margin rows. Its settling time grows with the load on VBIAS.

Pins and inner nets
-------------------

A pin's own obstruction must leave it at least two via access points for the router. The buffer's pair is centred
halfway between two Metal2 tracks, and A and A_N take those tracks. Each input reaches the far transistor's base on
a Metal3 track of its own, A on the lower and A_N on the upper, three Metal3 tracks apart. Each pin's stub covers
its own route's track and the two tracks between, where OpenROAD finds its access points, and neither route passes
over the other pin. The emitter bar is tapped on the pair's axis, so that both emitters see the same resistance to
R_D, and the tap runs down to R_D on Metal4, which leaves the pins' Metal3 tracks free.

tools/pin_access.py places each row cell in every orientation that its LEF's SYMMETRY allows (R0 and MY on an R0
row, MX and R180 on an MX row), with the kit's technology LEF and the committed LEF, and counts the via access
points that OpenROAD's pin_access finds on every signal pin, one pin at a time. Every pin needs two in each
orientation. Fillers are placed after the netlist and never routed to, so their VBIAS is listed as
not checked. The check runs in pytest (tests/test_pin_access.py).

The ports of the latch and the divider are pins only where their labels lie, on a riser or a stub, and the rest of
each port's net obstructs. A pin that took in a long bus made OpenROAD's pin access in the routed block take
minutes. The two sides of every differential pair of the latch and the divider carry wiring capacitance within 10%
of each other in the netlist that `signoff extract` writes. `make balance` checks this with tools/pair_balance.py
before characterisation, and tests/test_pair_balance.py tests the check.

Every inner net carries a label with its schematic name on its metal in the cell's top level (E, D, DM and S in the
buffer, each node of the bias cell), so that the extracted netlist keeps the names that the benches probe.

Changes from the architecture
-----------------------------

These numbers of the architecture did not work in a real layout. The rule was kept and the number changed.

* Loads and the bias reference are rppd, not rsil. An rsil of 0.5 um holds one contact per head, 0.15 mA at 125 C,
  and a 300 ohm rsil wide enough for eight contacts would be about 90 um long. With rppd for both, the swing follows
  the bandgap voltage alone, and the tail current stays inside the bias_tail_error row, which full tracking of rsil
  cannot do.
* R_D lies outside the tail's ring, as two rppd segments of 2.7 by 3.1 um, because a resistor wide enough for the
  tail's current does not fit inside a ring of the row's height.
* R_E is about 22 ohm (9.1 by 0.5 um, by the kit's rppd model) rather than the resistor of about 100 ohm first
  planned, because it spans the fingers.
* The buffer's inputs reach the far transistor's bases on separate Metal3 tracks, so that each true pin lies left of
  its complement while each collector reaches its own load without a crossing on a wire that carries the tail's
  current.

Cell sizes
----------

The areas are sign-off's CELL.area_um2 figures of `make test` at a8f171f.

==========  ========  ========  =========
cell        width     height    area
==========  ========  ========  =========
osv_buf_1   20.64 um  15.12 um  312.1 um2
osv_bias_1  63.36 um  15.12 um  958.0 um2
osv_fill_1  0.48 um   15.12 um  7.3 um2
osv_fill_2  0.96 um   15.12 um  14.5 um2
osv_fill_4  1.92 um   15.12 um  29.0 um2
==========  ========  ========  =========
