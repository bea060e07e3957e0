osv_bias_1 notes
================

Figures
-------

The bias cell is 63.36 by 15.12 um (958.0 um2). Its figures below are on the extracted cell, from
`signoff run signoff/osvena.toml` on the tree of commit a94c4e5, which added the bandgap reference. Start-up figures are from the
1 ms ramp to the nominal supply of the corner, and the tails' VDS from the ramp to 2.625 V. The start-up and
settling runs carry a buffer and a two-level tail on VBIAS.

=========================================  =========  =========
figure                                     typ        slow
=========================================  =========  =========
supply current                             0.750 mA   0.676 mA
unit tail current against 1 mA             +5.2%      -7.8%
buffer swing at -40 C                      303.5 mV   301.3 mV
buffer swing at 25 C                       303.2 mV   298.7 mV
buffer swing at 125 C                      298.0 mV   290.3 mV
VBIAS when VCC passes 1.6 V                0.449 V    0.500 V
start-up time (VBIAS within 1% of final)   798 us     905 us
settling after a 10 ns ramp                5.55 ns    9.28 ns
tails' largest VDS on the ramp to 2.625 V  1.03 V     1.10 V
largest VCE of an HBT at 2.625 V           1.20 V     0.98 V
largest settled VBC of an HBT (*)          0.001 V    0.044 V
largest VDS of a replica tail at 2.625 V   1.01 V     1.20 V
loop phase margin, VBIAS unloaded          95.1 deg   108.4 deg
unity-gain frequency, VBIAS unloaded       638 MHz    317 MHz
loop phase margin, 32 buffers' tails       119.7 deg  124.1 deg
step response overshoot (predicted)        0 (0)      0 (0)
step response bandwidth from rise time     667 MHz    289 MHz
=========================================  =========  =========

(*) The settled-VCE row that this line held was replaced by the forward base-collector row. Its figures come from
`make test` at commit 21a1642, on Q5 (typ) and Q6 (slow). That run gave the same supply current and tail-current
error as the table.

The start-up time is the time from the start of the 1 ms ramp until VBIAS stays within 1% of its final value. The
reference regulates once VCC passes about 2 V, and VBIAS follows VCC up to that point.

The loop's phase margin lies past that of critical damping (76.3 degrees) at both corners, so the second-order
relation predicts no overshoot and none is measured. The rise time of the same step gives the loop's bandwidth
within 4.6% (typ) and 8.8% (slow) of the unity-gain frequency of the AC run.

Design steps
------------

The cell was sized on schematic runs and then on extracted netlists at typ and slow. The figures of the
intermediate circuits below come from runs whose decks were not kept.

* A replica of one VBE gave a swing of 321 mV at typ and 286 mV at slow. The bandgap core replaced it.
* Without a clamp, and with R_L hung from VCC, Q1 and Q5 saw 1.44 V and 1.51 V of VCE while VCC rose through 1.5
  to 1.9 V, and Q6 settled at 1.46 V. R_X grew to 9 um, R_L moved to R_X's midpoint and the clamp R_Q was added.
* The extracted loop without R_I and C_D had a phase margin of -7 to -74 degrees. R_I and C_D now set the dominant
  pole on VBIAS.
