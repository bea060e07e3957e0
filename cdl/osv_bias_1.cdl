.subckt osv_bias_1 VCC VEE VBIAS
* BANDGAP CORE ON REPLICA TAILS
XQD VCC VCC CN VEE npn13g2 nx=1
XQN CN CN EN VEE npn13g2 nx=8
XQ1 C1 CN E1 VEE npn13g2 nx=1
XRC1 VCC CM1 VEE rppd w=0.5u l=2.8u
XRC2 CM1 CM2 VEE rppd w=0.5u l=2.8u
XRC3 CM2 CM3 VEE rppd w=0.5u l=2.8u
XRC4 CM3 C1 VEE rppd w=0.5u l=2.8u
XR1 EN E1 VEE rppd w=0.5u l=0.58u
XM1 E1 VBIAS S1 VEE sg13_lv_nmos w=5.3u l=0.5u ng=2
XRE1 S1 VEE VEE rppd w=2.06u l=0.6u
XM2 EN VBIAS S2 VEE sg13_lv_nmos w=5.3u l=0.5u ng=2
XRE2 S2 VEE VEE rppd w=2.06u l=0.6u
* CLAMP
* C1 is held near CN while the core is starved at power-up, which keeps Q1's VCE down.
XRQ1 C1 QM1 VEE rppd w=0.5u l=3.05u
XRQ2 QM1 QM2 VEE rppd w=0.5u l=3.05u
XRQ3 QM2 QM3 VEE rppd w=0.5u l=3.05u
XRQ4 QM3 QM4 VEE rppd w=0.5u l=3.05u
XRQ5 QM4 QM5 VEE rppd w=0.5u l=3.05u
XRQ6 QM5 CN VEE rppd w=0.5u l=3.05u
* ERROR AMPLIFIER
* R_L hangs from the midpoint of the follower's collector string, and it is the start-up path.
XQ4 C4 C1 P VEE npn13g2 nx=1
XQ5 C5 CN P VEE npn13g2 nx=1
XQC VCC VCC C4 VEE npn13g2 nx=1
XRL1 XM LM1 VEE rppd w=0.5u l=3.19u
XRL2 LM1 LM2 VEE rppd w=0.5u l=3.19u
XRL3 LM2 C5 VEE rppd w=0.5u l=3.19u
XM3 P VBIAS S3 VEE sg13_lv_nmos w=5.3u l=0.5u ng=2
XRE3 S3 VEE VEE rppd w=2.06u l=0.6u
* FOLLOWER, DIVIDER AND ISOLATION
* R_I and the capacitor on VBIAS set the loop's dominant pole.
XRX1 VCC XM VEE rppd w=0.5u l=4.5u
XRX2 XM X VEE rppd w=0.5u l=4.5u
XQ6 X C5 F VEE npn13g2 nx=1
XRA1 F FM VEE rppd w=0.7u l=2.26u
XRA2 FM VD VEE rppd w=0.7u l=2.26u
XRB1 VD BM1 VEE rppd w=0.7u l=3.355u
XRB2 BM1 BM2 VEE rppd w=0.7u l=3.355u
XRB3 BM2 BM3 VEE rppd w=0.7u l=3.355u
XRB4 BM3 VEE VEE rppd w=0.7u l=3.355u
XRI1 VD IM1 VEE rppd w=0.5u l=3u
XRI2 IM1 IM2 VEE rppd w=0.5u l=3u
XRI3 IM2 IM3 VEE rppd w=0.5u l=3u
XRI4 IM3 IM4 VEE rppd w=0.5u l=3u
XRI5 IM4 VBIAS VEE rppd w=0.5u l=3u
XMC VEE VBIAS VEE VEE sg13_lv_nmos w=4u l=12u ng=1
.ends osv_bias_1
