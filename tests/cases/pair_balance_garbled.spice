* The value of Cw1 is cut short.
.subckt pair_garbled Q Q_N VEE
Cw0 Q VEE 1.2e-15
Cw1 Q_N VEE 1.2e-
.ends pair_garbled
