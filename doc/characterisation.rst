Characterisation
================

We characterise the extracted netlists that `signoff extract` writes, with the kit's models at the two corners of the
specification, typ (tt, 2.5 V, 25 C) and slow (ss and wcs, 2.375 V, 125 C). `make lib` extracts osv_buf_1 and
osv_bias_1, runs char/characterise.py and writes one Liberty file per corner into build/lib, and char/verilog.py
takes the Verilog delays from the typical one. `make views` copies both into lib/ and verilog/, and sign-off's
rebuilt check compares the committed files with the ones that CI builds.

Runs
----

Each corner takes nine transients of the buffer, one for each pair of input slew and load, and one AC run of its
VBIAS pin. Every run drives the buffer from the extracted bias cell at the same corner. The runs go side by side, one
ngspice process per core and one thread each. Nothing is searched, so no run count is needed.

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
VBIAS, its supply as leakage and no arcs, and the fillers carry VBIAS as an inout pin.

The VBIAS capacitance is the only Liberty figure that sign-off does not simulate again. tests/test_char.py holds it
against a hand figure for the tail's gate in saturation (two thirds of W L Cox and both overlaps, about 153 fF). The
characterised value is 158.5 fF at typ.

The fixture that sign-off places beside the buffer runs its bias cell from a controlled copy of VCC. Sign-off's
leakage check reads the power of every voltage source in the run, and the bias cell on VCC itself would add its
1.87 mW to the buffer's 2.62 mW.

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
