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
1        first layout, on the latch with R_G of       12.7, 8.4   1 0, 0 0     `signoff sim` of the divider's
         199 ohm                                                               bench on the working tree of this
                                                                               issue
=======  ===========================================  ==========  ===========  =================================

Figures are given as typ, slow; fmax in GHz. Each latch of the divider must pass its state within half a clock
period, so the divider's fmax sits near the latch's transparent fmax (13.3 and 10.1 GHz) and is set by the same
output time constant. The first layout on the latch with R_G of 295 ohm never met the 250 mV rule, because its
outputs swung 240 mV at typ (D22 of the design review).
