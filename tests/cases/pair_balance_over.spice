* A is 10.1% above A_N, and B_N is 10.1% above B.
.subckt pair_over A A_N B B_N VCC VEE
XQA A B e VEE npn13g2 nx=1
XQB A_N B_N e VEE npn13g2 nx=1
Cw0 A VEE 0.801e-15
Cw1 A_N A 0.2e-15
Cw2 A VCC 0.1e-15
Cw3 A_N VEE 0.8e-15
Cw4 B VEE 0.9e-15
Cw5 B_N VEE
+ 1.001e-15
Cw6 B e 0.1e-15
Cw7 B_N e 0.1e-15
Rfloat0 e 0 1e15
.ends pair_over
