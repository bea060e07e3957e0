osv_div2_1 notes
================

Circuit
-------

The divider is two osv_latch_1 instances side by side, XMASTER at the left, mirrored, and XSLAVE at the right,
113.28 um wide in all. The master takes CK_N on its CK pin, so it is transparent while CK is low, and the slave
takes CK. The slave's Q and Q_N return crossed to the master's D_N and D, and the master's outputs QM and QM_N drive
the slave's data inputs, so Q toggles at each rising edge of CK. The cell has no reset; sign-off starts it with Q
low (`start` in the configuration), and the Verilog model starts IQ at 0.

The six connections run as horizontal Metal5 tracks between the rails, reached from each latch pin by a via stack
and a Metal4 drop. osvena/cells/div2.py chooses every via from the drawn latch and puts each net on a track of a
fixed plan: the four data nets between the latches' T and EA, three tracks apart, in an order that gives each side
of a pair the same neighbours, and the clocks below them. Because the master is mirrored, its clock pins lie as far
from the slave's as their complements do, and every connection runs about one latch width. A connection lands on
the latch's pin only, the riser or stub under the port's label. The ports are the slave's own pins, so each true
pin lies left of its complement, and the rest of each net obstructs. With the slave's whole output bus as the Q
pin, OpenROAD's pin access in the routed block took 11 minutes of one core; with the pins alone it takes half a
minute.

Wiring capacitance of the differential pairs (tools/pair_balance.py on build/extracted/osv_div2_1.spice; before is
commit 7a63fc9, after is commit 1530ff7):

==============  ==================  ===========  ==================  ===========
pair            before (fF)         apart        after (fF)          apart
==============  ==================  ===========  ==================  ===========
CK, CK_N        3.19, 11.42         258%         7.69, 7.90          2.8%
Q, Q_N          21.07, 15.73        34%          20.02, 18.80        6.5%
QM, QM_N        14.01, 20.79        48%          19.20, 18.27        5.1%
==============  ==================  ===========  ==================  ===========

The shifted clocks and the clock pair's collectors of each latch lie within 7%. The data tracks run 53 to 58 um
side by side, 1.06 um apart, and couple Q to QM by 6 fF, which the order cannot avoid, since every data net
overlaps every other.

The slave always holds against its data: while CK is low the master passes the next state to the slave's data
pair. Since the latch lost R_G that pair carries almost none of the tail (0.012% at typ and 0.12% at slow, the
latch's notes), and the divider swings 332.3 and 320.7 mV on Q at typ and slow (`make test` at commit 1530ff7).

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

The row asks for 20 GHz. It is met at typ and not at slow, and stays in signoff/pending with div2_divides. Each
attempt is recorded here with its figures and run.

=======  ===========================================  ==========  ===========  =================================
attempt  change                                       fmax        divides at   run
                                                                  10, 20 GHz
=======  ===========================================  ==========  ===========  =================================
1        first layout, on the latch with R_G of       12.5, 7.8   1 0, 0 0     `make test` at commit 7cec606
         199 ohm
2        the latch without R_G and redrawn; the       21.9, 16.3  1 1, 1 0     `make test` at commit 1530ff7
         master mirrored, tracks of a fixed plan
=======  ===========================================  ==========  ===========  =================================

Figures are given as typ, slow; fmax in GHz. Each latch of the divider must pass its state within half a clock
period. With R_G the clock pair left a share of the tail in the pair that was off, and each latch's state had to
overcome it. Without R_G the whole tail switches and the divider reaches 1.6 times the latch's transparent fmax
(13.6 and 10.3 GHz), which its output time constant still sets. The first layout on the latch with R_G of 295 ohm
never met the 250 mV rule, because its outputs swung 240 mV at typ (D22 of the design review).

Kit comparison
--------------

benches/kit_toggle.sp holds our divider, driven and loaded as in its own bench, and a toggle flop of the kit's
sg13g2_dfrbp_1 with QN fed back to D and Q and QN each loaded by 5.6 fF (two of its CLK pins). The kit's supply is
1.2 V at typ and 1.08 V at slow, at the same MOS corner and temperature. Its clock runs from 0 to that supply with
edges of a fifth of the period or 50 ps, whichever is shorter, and its own search checks 1 GHz and halves 1 to
8 GHz four times (six times at commit 7cec606, four since, to keep CI within its hour). Both searches use the
same rule, with the kit flop's swing taken as below 10% and above 90% of its supply. Sign-off replaces the kit's SPICE netlist of the flop with the kit's layout extracted by Magic, while
tests/test_kit_toggle.py runs the deck on the kit's SPICE netlist with stand-ins of our cells.

===========================================  =============  =============
figure                                       typ            slow
===========================================  =============  =============
kit toggle flop fmax (GHz)                   2.75           1.44
our divider's fmax in the same deck (GHz)    21.9           16.3
ratio of ours to the kit's                   7.95           11.3
kit CK to Q, rise and fall (ps), sign-off    177.5, 177.4   275.3, 279.7
kit CK to Q, rise and fall (ps), pytest      196.1, 177.1   300.8, 274.7
kit CK to Q from its Liberty (ps)            207.5, 188.4   318.7, 293.7
===========================================  =============  =============

The fmax figures come from `make test` at commit 1530ff7, with the four-halving search, whose last step at 1 to
8 GHz is 0.44 GHz. The CK to Q figures of sign-off come from `make test` at commit 7cec606. The pytest figures are the kit's SPICE netlist at the
deck's 30 ps clock slew and 5.6 fF load (the runner of tests/test_kit_toggle.py at both corners, on the tree of
that commit), against the Liberty tables read at the same point. The test holds them within 15% at typ, which a
factor of 2 or a swapped edge fails. The netlist reads 5 to 6% faster than the Liberty, and the kit's layout as
sign-off extracts it 6 to 15% faster.
