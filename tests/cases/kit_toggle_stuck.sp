.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
bq Q VSS v = 0
bq_n Q_N VSS v = v(VDD, VSS)
.ends
