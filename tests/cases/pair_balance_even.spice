* Q is 10% above Q_N only once their coupling Cw0 counts on both sides.
.subckt pair_even D Q Q_N VCC VEE VBIAS
XQA Q D e VEE npn13g2 nx=1
XQB Q_N Q e VEE npn13g2 nx=1
XQT e VBIAS VEE VEE npn13g2 nx=1
Cw0 Q Q_N 0.25e-15
Cw1 Q VEE 0.5e-15
Cw2 Q VCC 0.35e-15
Cw3 Q_N VEE 0.6e-15
Cw4 Q_N e 0.15e-15
Cw5 D e 1e-15
.ends pair_even
