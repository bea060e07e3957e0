osv_latch_1 notes
=================

Circuit
-------

The latch is a two-level cell (the design review's R1). CK and CK_N enter through the followers QFA and QFB, whose
emitters CS and CS_N each pull down through R_F, five rppd segments of 1 by 4.2 um. The clock pair QCA and QCB
sits one VBE lower than an upper pair would, and steers the unit tail to the data pair QDA and QDB while CK is high
and to the cross-coupled hold pair QHA and QHB while it is low. Both upper pairs share the loads of Q and Q_N.

Both clock emitters sit on the tail's drain T with no degeneration, so the 300 mV clock switches the whole tail.
The upper pair that is off keeps 0.012% of the tail at typ and 0.12% at slow while the latch holds with D against
the stored value (tests/cases/latch_tail_share.sp on the extracted latch of commit 1530ff7), and the held swing is
that of the transparent latch. An earlier layout degenerated each clock emitter with R_G to keep a few percent of
the tail in that pair for the old settled-VCE row. That cost the held swing and was removed when the specification
judged saturation by the forward base-collector voltage (design review R19).

Layout
------

The loads of Q and Q_N stand side by side on the cell's axis. Each output's data and hold devices lie next to its
own load (QHB and QDB left of the axis for Q, QHA and QDA right of it for Q_N), and the clock device and follower of
each half lie outside them, so that every port pair lies mirrored about the axis. The tail sits under the loads.

* Each load's lower head rises on Metal2 to a bus over its two collectors. The riser is the output pin, and a
  Metal3 bridge joins it to the bus, so that the pin does not take in the bus.
* The hold pair's bases and the data inputs cross under the HBT row in a channel of four Metal3 runs, Q, D, D_N
  and Q_N from the bottom, with Metal2 risers. The order mirrors itself, so each side of a pair has the same
  neighbours as the other side.
* EA runs on Metal4 over the buses and EB, the shorter, on Metal3 at the top of the row. T runs from both clock
  emitters on Metal4 to the ends of the tail's drain strap.
* D and D_N are stubs on the tracks either side of the axis, CK and CK_N stubs under the followers' bases. Each
  true pin lies left of its complement. Every signal pin has at least two via access points in R0, MY, MX and R180
  (tools/pin_access.py), D and D_N exactly two.

The cell is 56.64 by 15.12 um (856.4 um2), against 55.2 by 15.12 um with R_G.

Wiring capacitance of the differential pairs, summed over every wiring capacitor that Magic extracts on each net
(tools/pair_balance.py on build/extracted/osv_latch_1.spice). Before is commit 7a63fc9, after is commit 1530ff7:

==========  ==================  ===========  ==================  ===========
pair        before (fF)         apart        after (fF)          apart
==========  ==================  ===========  ==================  ===========
D, D_N      0.51, 0.47          7.8%         3.33, 3.29          1.2%
CK, CK_N    0.48, 0.49          1.3%         0.66, 0.66          0.1%
Q, Q_N      10.40, 8.97         15.9%        8.37, 8.10          3.3%
CS, CS_N    2.64, 2.60          1.8%         2.55, 2.70          6.1%
EA, EB      4.78, 5.41          13.2%        8.09, 9.18          13.5%
==========  ==================  ===========  ==================  ===========

`make balance` holds the first four within 10%. EA and EB, the clock pair's collectors, stay 13.5% apart in the
latch alone, because each runs from its clock device across the axis to a pair that straddles it, and EB's run
to QCB passes over Q_N's bus only. That pair is listed in signoff/pending. In both latches of the divider EA and
EB lie within 7%. Q and Q_N carry 8.4 fF, against 10.4 fF before, but the data inputs now cross under the row and
carry 3.3 fF each, and 1.7 fF of it couples D to Q and D_N to Q_N, which move in phase.

The falling clock moves a held output before the hold pair takes the tail, because EB must first be pulled down
from where it floated while the hold pair was off. With the characteriser's fastest clock edge a held 0 rises by
97 mV at typ and 82 mV at slow with 5 fF on each output, and by 73 mV at typ with 20 fF. 5 fF more on EB adds
16 mV (probes on the characteriser's hold trial in which D stays, on the extracted latch of commit 1530ff7). A hold
trial is therefore judged against the run in which D stays, and only what D adds counts, at the lightest load of
the tables, as sign-off's arcs check simulates it (char/latch.py, design review D24).

latch_fmax
----------

The latch's fmax row asks for 25 GHz with the latch transparent and square-wave data. It is not met and stays in
signoff/pending. Each attempt on it is recorded here with the change, the figures and the run that made them. All
figures are on the extracted latch, driven by extracted buffers and the extracted osv_bias_1 at the same corner,
each output loaded by two latches held transparent and 10 fF (benches/latch.sp).

=======  ===========================================  ==========  ========  ===================================
attempt  change                                       fmax        swing     run
=======  ===========================================  ==========  ========  ===================================
1        first layout: unit tail, 3 by 3.5 um loads   13.1, 9.7   317, 309  `signoff sim` of the latch bench on
                                                                            the working tree of the latch's issue
2        R_G 2.7 by 1.8 um, for the held swing        12.9, 9.9   321, 312  `make test` at commit 7cec606
3        no R_G; loads on the axis, each output's     13.6, 10.3  332, 322  `make test` at commit 1530ff7
         collectors beside its load, balanced pairs
=======  ===========================================  ==========  ========  ===================================

Figures are given as typ, slow; fmax in GHz and the swing of Q in mV.

In the transparent latch each output carries the collectors of a data and a hold device, the hold pair's other
base, its own wiring and the load's two latch inputs of about 8 fF each and 10 fF. That is more than the buffer's
output carries, and the buffer itself reaches 20.4 GHz at typ. Attempt 3 took 2.0 fF of wiring off Q and 0.9 fF off
Q_N, and the whole tail now switches, but the output's time constant stays near that of attempt 2, so fmax rose by 4 to 6%.
The search of benches/latch.sp checks 2 GHz first and then halves the range from 2 to 50 GHz eight times, so each
figure is within 0.19 GHz of the boundary it finds.

Saturation
----------

The settled forward base-collector voltage of every HBT (latch_vbc_max) is at most 0.333 V at typ and 0.325 V at
slow, on the data and hold devices that conduct with their collector at a low output (`make test` at commit
1530ff7). The clock devices sit at 0.06 to 0.08 V, and the followers below zero. The first specification bounded
the settled VCE instead, and three values of R_G failed to meet it together with the held swing at slow (the notes
at commit 7a63fc9).
