.subckt osv_bias_1 VCC VEE VBIAS
* reference branch, a one-fifth replica of the buffer's half circuit
XRREF1 VCC REF1 VEE rppd w=0.7u l=3.075u
XRREF2 REF1 REF2 VEE rppd w=0.7u l=3.075u
XRREF3 REF2 A VEE rppd w=0.7u l=3.075u
XRD1A D1 D1M VEE rppd w=0.7u l=3.94u
XRD1B D1M A VEE rppd w=0.7u l=3.94u
XM1 D1 VBIAS S1 VEE sg13_lv_nmos w=5.3u l=0.5u ng=2
XRE1 S1 VEE VEE rppd w=2.06u l=0.6u
* diode branch
XQD VCC VCC B VEE npn13g2 nx=1
XRD2A D2 D2M VEE rppd w=0.7u l=3.94u
XRD2B D2M B VEE rppd w=0.7u l=3.94u
XM2 D2 VBIAS S2 VEE sg13_lv_nmos w=5.3u l=0.5u ng=2
XRE2 S2 VEE VEE rppd w=2.06u l=0.6u
* error amplifier
XQ4 C4 A P VEE npn13g2 nx=1
XQ5 C5 B P VEE npn13g2 nx=1
XRC4A VCC C4M1 VEE rppd w=0.5u l=3.19u
XRC4B C4M1 C4M2 VEE rppd w=0.5u l=3.19u
XRC4C C4M2 C4 VEE rppd w=0.5u l=3.19u
XRC5A VCC C5M1 VEE rppd w=0.5u l=3.19u
XRC5B C5M1 C5M2 VEE rppd w=0.5u l=3.19u
XRC5C C5M2 C5 VEE rppd w=0.5u l=3.19u
XM3 P VBIAS S3 VEE sg13_lv_nmos w=5.3u l=0.5u ng=2
XRE3 S3 VEE VEE rppd w=2.06u l=0.6u
* output follower and divider
XRX1 VCC XM VEE rppd w=0.5u l=1.685u
XRX2 XM X VEE rppd w=0.5u l=1.685u
XQ6 X C5 F VEE npn13g2 nx=1
XRA1 F FM VEE rppd w=0.7u l=4.155u
XRA2 FM VBIAS VEE rppd w=0.7u l=4.155u
XRB1 VBIAS BM1 VEE rppd w=0.7u l=3.355u
XRB2 BM1 BM2 VEE rppd w=0.7u l=3.355u
XRB3 BM2 BM3 VEE rppd w=0.7u l=3.355u
XRB4 BM3 VEE VEE rppd w=0.7u l=3.355u
.ends osv_bias_1
