osv_div2_1 notes
================

Circuit
-------

The divider is two osv_latch_1 instances side by side, XMASTER at the left and XSLAVE at the right, 110.4 um wide
in all. The master takes CK_N on its CK pin, so it is transparent while CK is low, and the slave takes CK. The
slave's Q and Q_N return crossed to the master's D_N and D, and the master's outputs QM and QM_N drive the slave's
data inputs, so Q toggles at each rising edge of CK. The cell has no reset; sign-off starts it with Q low
(`start` in the configuration), and the Verilog model starts IQ at 0.

The six connections run as horizontal Metal5 tracks between the rails, reached from each latch pin by a via stack
and a Metal4 drop. osvena/cells/div2.py chooses every via and track from the drawn latch. The ports are LEF pins on
the input stubs that they drive (Q and Q_N on the master's D_N and D, CK and CK_N on the master's clock inputs),
and the rest of each net obstructs. With the slave's whole output bus as the Q pin, OpenROAD's pin access in the
routed block took 11 minutes of one core; with the stubs it takes half a minute.

The slave always holds against its data: while CK is low the master passes the next state to the slave's data
pair, which still carries the share of the tail that the latch's R_G leaves it. The latch's held swing with D
against the stored value is therefore the divider's swing (the latch's notes, latch_vce_min).

Division rule
-------------

benches/div2.sp drives CK and CK_N from an osv_buf_1 and loads Q and Q_N each with the clock inputs of two dividers
and 10 fF. A run at a clock frequency f divides if, after 8 clock periods, each of the next 4 output periods lasts
two clock periods within 2%, and Q and Q_N each swing by at least 250 mV within it. The clock's edges take a fifth
of its period. The bench runs the rule at 10 GHz and at 20 GHz (the row div2_divides, 1 or 0), then checks 5 GHz
and halves the range from 5 to 65 GHz six times (div2_fmax, within 0.94 GHz). The zero crossings are counted on the
samples first, so that no measure fails on an output that stops.

div2_fmax
---------

The row asks for 20 GHz. It is not met and stays in signoff/pending with div2_divides. Each attempt is recorded
here with its figures and run.

=======  ===========================================  ==========  ===========  =================================
attempt  change                                       fmax        divides at   run
                                                                  10, 20 GHz
=======  ===========================================  ==========  ===========  =================================
1        first layout, on the latch with R_G of       12.5, 7.8   1 0, 0 0     `make test` at commit 7cec606
         199 ohm
=======  ===========================================  ==========  ===========  =================================

Figures are given as typ, slow; fmax in GHz. Each latch of the divider must pass its state within half a clock
period, so the divider's fmax sits near the latch's transparent fmax (12.9 and 9.9 GHz) and is set by the same
output time constant. The first layout on the latch with R_G of 295 ohm never met the 250 mV rule, because its
outputs swung 240 mV at typ (D22 of the design review).

Kit comparison
--------------

benches/kit_toggle.sp holds our divider, driven and loaded as in its own bench, and a toggle flop of the kit's
sg13g2_dfrbp_1 with QN fed back to D and Q and QN each loaded by 5.6 fF (two of its CLK pins). The kit's supply is
1.2 V at typ and 1.08 V at slow, at the same MOS corner and temperature. Its clock runs from 0 to that supply with
edges of a fifth of the period or 50 ps, whichever is shorter, and its own search checks 1 GHz and halves 1 to
8 GHz four times (six times at commit 7cec606, whose figures follow; four since, to keep CI within its hour). Both searches use the same rule, with the kit flop's swing taken as below 10% and above 90% of its
supply. Sign-off replaces the kit's SPICE netlist of the flop with the kit's layout extracted by Magic, while
tests/test_kit_toggle.py runs the deck on the kit's SPICE netlist with stand-ins of our cells.

===========================================  =============  =============
figure                                       typ            slow
===========================================  =============  =============
kit toggle flop fmax (GHz)                   2.86           1.66
our divider's fmax in the same deck (GHz)    12.5           7.8
ratio of ours to the kit's                   4.37           4.72
kit CK to Q, rise and fall (ps), sign-off    177.5, 177.4   275.3, 279.7
kit CK to Q, rise and fall (ps), pytest      196.1, 177.1   300.8, 274.7
kit CK to Q from its Liberty (ps)            207.5, 188.4   318.7, 293.7
===========================================  =============  =============

The sign-off figures come from `make test` at commit 7cec606. The pytest figures are the kit's SPICE netlist at the
deck's 30 ps clock slew and 5.6 fF load (the runner of tests/test_kit_toggle.py at both corners, on the tree of
that commit), against the Liberty tables read at the same point. The test holds them within 15% at typ, which a
factor of 2 or a swapped edge fails. The netlist reads 5 to 6% faster than the Liberty, and the kit's layout as
sign-off extracts it 6 to 15% faster.
