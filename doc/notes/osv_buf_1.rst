osv_buf_1 notes
===============

buf_fmax
--------

The buffer's fmax row asks for 30 GHz. It is not met, and it stays in signoff/pending. Each attempt on it is
recorded here with the change, the figures and the run that made them. All figures are on the extracted buffer,
driven by the extracted osv_bias_1 at the same corner.

=======  ===========================================  ==========  ========  ===================================
attempt  change                                       fmax        swing     run
=======  ===========================================  ==========  ========  ===================================
before   first layout, bias cell holds one VBE        22.6, 13.7  321, 286  `make test` at 9f4999c
before   repaired layout (10-finger tail), same bias  22.6, 13.7  319, 280  `make test` at 2bca68e
1        bias cell holds a bandgap voltage            20.4, 14.5  303, 290  `signoff run` at a94c4e5
=======  ===========================================  ==========  ========  ===================================

Figures are given as typ, slow; fmax in GHz and the swing of Y in mV.

Attempt 1 came with the bandgap reference of the bias cell. The unit tail now carries 1.052 mA at typ and
0.924 mA at slow, against 1.106 and 0.891 mA with the VBE reference on the same layout, so fmax fell by 10% at
typ and rose by 5% at slow. Neither corner comes near 30 GHz. The output's time constant, set by the load and about
48 fF of devices and wiring on each output, limits the cell, as the architecture's Bias section expects. The figures
of attempt 1 come from `signoff run signoff/osvena.toml` on the working tree of commit a94c4e5, which added the
bandgap bias cell, with the 9-step fmax search of benches/buf.sp.
