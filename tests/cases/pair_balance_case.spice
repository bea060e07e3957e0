* Each net is spelled in both cases.
.subckt pair_case CK CK_N VEE
Cw0 CK VEE 2e-15
Cw1 ck_n VEE 1.5e-15
Cw2 CK_N xmaster_cs_n 0.5e-15
Cw3 qm vee 1e-15
Cw4 QM_N VEE 1.05e-15
.ends pair_case
