Characterisation
================

We characterise the extracted netlists that `signoff extract` writes, with the kit's models at the two corners of the
specification, typ (tt, 2.5 V, 25 C) and slow (ss and wcs, 2.375 V, 125 C). `make lib` extracts osv_buf_1,
osv_bias_1, osv_latch_1 and osv_div2_1, runs char/characterise.py and writes one Liberty file per corner into build/lib, and char/verilog.py
takes the Verilog delays from the typical one. `make views` copies both into lib/ and verilog/, and sign-off's
rebuilt check compares the committed files with the ones that CI builds.

Runs
----

Each corner takes nine transients of the buffer, one for each pair of input slew and load, and one AC run of its
VBIAS pin. Every run drives the buffer from the extracted bias cell at the same corner. The runs go side by side, one
ngspice process per core that the run may use, and one thread each. The buffer's runs search nothing.

=====================  =========================================================================================
item                   value
=====================  =========================================================================================
input levels           VCC - 0.3 V and VCC, A and A_N ramped together in opposite senses (straight ramps)
input slews            5, 15 and 40 ps, from 20% to 80% of the input swing
loads                  5, 20 and 50 fF on each output
delay                  from 50% of the input's swing to 50% of the output's own settled levels
transition             20% to 80% of the output's own settled levels
input capacitance      charge through the input source over an edge, less the DC before and after it, over 0.3 V
leakage                VCC times the cell's own supply current in each of the two input states
VBIAS capacitance      imaginary part of the VBIAS pin's admittance at 1 MHz, VBIAS held at the bias cell's value
=====================  =========================================================================================

The arcs are A to Y and A_N to Y_N, each positive unate, with Y = A and Y_N = A_N as the functions. Sign-off's arcs
check drives each pair together, as `legal = "A ^ A_N"` asks, and simulates every table again at one grid point and
at its bends. VBIAS is an input pin of the buffer with a capacitance and no timing. The bias cell has an output pin
VBIAS, its supply as leakage and no arcs. The fillers carry VBIAS as an input pin whose capacitance is the rail's
own wiring in the netlist that `signoff extract` writes, so that the bias cell is the one driver of the net that a
timer sees (tests/test_sta.py reads the routed block's netlist with OpenSTA). Every signal pin states the tables'
ranges as its max_transition (40 ps), and every output its max_capacitance (50 fF), beyond which a timer would
extrapolate. The operating conditions name the MOS corner as a process index, 1 for tt and 2 for ss, which no
k-factor uses.

The VBIAS capacitance is the only Liberty figure that sign-off does not simulate again. tests/test_char.py holds it
against a hand figure for the tail's gate in saturation (two thirds of W L Cox and both overlaps, about 153 fF), and
the divider's against two such tails. The characterised value is 158.5 fF at typ for one tail. The latch and the
divider state the buffer's figure per tail, which is not measured on them and overstates their own.

The fixture that sign-off places beside the buffer runs its bias cell from a controlled copy of VCC. Sign-off's
leakage check reads the power of every voltage source in the run, and the bias cell on VCC itself would add its
1.87 mW to the buffer's 2.62 mW.

The latch and the divider
------------------------

The latch's runs hold VBIAS at the bias cell's own operating point, which an operating point of the bias cell finds
first. For each slew and load there is a transparent run (D rises and falls while CK is high, for D to Q) and a
clocked run (D moves while CK is low and CK's rise passes it, for CK to Q). A clock edge comes 2 ns after the last
event, as in sign-off's own runs, because the emitters of the pair that is off settle slowly on their small current.
Each clocked output edge runs from the level it held before CK rose to the level it settles at, since a held output
stands a little off the transparent level.

Setup and hold are taken against CK's fall for both D edges, over D slew by CK slew, at the lightest load of the
tables (5 fF, as sign-off's arcs check simulates constraints), each by bisection over a fixed count of runs (two
bracket runs at -25 ps and at 35 ps for setup or 75 ps for hold, then 7 halvings). Setup holds if the new D is
stored 250 ps after CK falls. Hold holds if, with D leaving the stored value, neither output moves by more than half
the gap between the configuration's output levels (75 mV), the allowance that sign-off's arcs check uses, from where
a run with the same clock edge and D standing puts it. The falling clock alone moves a held 0 of the latch by up to
97 mV at typ at that load (the latch's notes), which D is not to blame for. The library states each boundary moved
outward by 10% of its size. D_N carries D's checks with the rising and falling tables exchanged, because it moves
with D and a timer reads it as a pin of its own.

The divider's runs start from Q low, the state that sign-off forces with `start`. They raise CK twice, 4 ns apart,
for CK to Q of both edges. Its Liberty cell is a flip-flop group `ff (IQ, IQN)` with `next_state : "IQN"` clocked
on CK, and char/verilog.py writes a model that starts IQ at 0 and toggles it at each rising CK.

The table gives the middle point of each table (15 ps, and 20 fF for delays) of lib/osvena_typ.lib and
lib/osvena_slow.lib as committed with the latch without R_G. Setup and hold are the larger of the two D edges'.

=========================  ==========================  ==========================
figure (15 ps, 20 fF)      typ                         slow
=========================  ==========================  ==========================
latch D to Q (rise, fall)  10.28, 9.01 ps              12.20, 10.62 ps
latch CK to Q              12.67, 13.83 ps             16.52, 17.93 ps
latch setup, hold          -1.41, 6.02 ps              -2.25, 8.59 ps
divider CK to Q            18.90, 16.63 ps             23.15, 22.35 ps
latch static power         3.89 mW                     3.26 mW
divider static power       7.79 mW                     6.54 mW
=========================  ==========================  ==========================

Against the kit's buffer
------------------------

The figures below are from lib/osvena_typ.lib and lib/osvena_slow.lib and from the kit's Liberty files of its
sg13g2_buf_1 at 1.2 V, 25 C and at 1.08 V, 125 C. The kit's smallest input slew is 18.6 ps, so its delay is read
there at its load nearest 20 fF (23.4 fF).

===================================  ==============  ===============  =================  ==================
figure                               osv_buf_1, typ  osv_buf_1, slow  sg13g2_buf_1, typ  sg13g2_buf_1, slow
===================================  ==============  ===============  =================  ==================
area                                 312.1 um2       312.1 um2        7.26 um2           7.26 um2
rising delay, 15 ps slew, 20 fF      5.95 ps         7.06 ps
rising delay, 18.6 ps slew, 23.4 fF                                   115 ps             177 ps
static power                         2.62 mW         2.18 mW          110 pW             532 pW
input capacitance                    8.8 fF          10.0 fF          2.3 fF             2.1 fF
===================================  ==============  ===============  =================  ==================

The CML buffer is 19 (typ) to 25 (slow) times faster than the kit's CMOS buffer at a load of about 20 fF and 43
times larger, and it draws its tail current whether it switches or not.

Against the kit's latch and flip-flop
-------------------------------------

The same comparison for the latch, against the kit's sg13g2_dlhq_1, and for the divider, against the kit's
sg13g2_dfrbp_1, whose CLK to Q is what a toggle flop of it pays each period. The kit's figures are read at its
smallest slew (18.6 ps) and its load nearest 20 fF (23.4 fF).

==================================  ===============  ===============  ================  ================
figure                              ours, typ        ours, slow       kit, typ          kit, slow
==================================  ===============  ===============  ================  ================
latch area                          856.4 um2        856.4 um2        30.84 um2         30.84 um2
latch D to Q, rising                10.28 ps         12.20 ps         243 ps            376 ps
latch clock to Q, rising            12.67 ps         16.52 ps         217 ps            336 ps
divider or flip-flop area           1712.8 um2       1712.8 um2       52.62 um2         52.62 um2
divider or flip-flop CK to Q, rise  18.90 ps         23.15 ps         249 ps            385 ps
==================================  ===============  ===============  ================  ================

Our figures are at 15 ps and 20 fF from lib/osvena_typ.lib and lib/osvena_slow.lib. The CML latch is 17 to 31
times faster than the kit's and 28 times larger, and the divider 13 to 17 times faster than the kit's flip-flop
and 33 times larger. The fmax of both dividers, by one rule, is in the divider's datasheet.
