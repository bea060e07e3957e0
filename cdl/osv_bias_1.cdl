* osv_bias_1: regulated replica bias. The loop sets VBIAS so that a one-fifth replica of the buffer's
* tail drops one VBE across R_REF.
.subckt osv_bias_1 VCC VEE VBIAS
* reference branch, a one-fifth replica of the buffer's half circuit
XRREF1 VCC REF1 VEE rppd w=0.5u l=3.285u
XRREF2 REF1 A VEE rppd w=0.5u l=3.285u
XRD1A A D1M VEE rppd w=0.5u l=2.62u
XRD1B D1M D1 VEE rppd w=0.5u l=2.62u
XM1 D1 VBIAS S1 VEE sg13_lv_nmos w=8u l=0.5u ng=2
XRE1 S1 VEE VEE rppd w=0.5u l=0.7u
* diode branch
XQD VCC VCC B VEE npn13g2 nx=1
XRD2A B D2M VEE rppd w=0.5u l=2.62u
XRD2B D2M D2 VEE rppd w=0.5u l=2.62u
XM2 D2 VBIAS S2 VEE sg13_lv_nmos w=8u l=0.5u ng=2
XRE2 S2 VEE VEE rppd w=0.5u l=0.7u
* error amplifier
XQ4 C4 A P VEE npn13g2 nx=1
XQ5 C5 B P VEE npn13g2 nx=1
XRC4A VCC C4M VEE rppd w=0.5u l=4.865u
XRC4B C4M C4 VEE rppd w=0.5u l=4.865u
XRC5A VCC C5M VEE rppd w=0.5u l=4.865u
XRC5B C5M C5 VEE rppd w=0.5u l=4.865u
XM3 P VBIAS S3 VEE sg13_lv_nmos w=8u l=0.5u ng=2
XRE3 S3 VEE VEE rppd w=0.5u l=0.7u
* output follower and divider
XRX1 VCC XM VEE rppd w=0.5u l=1.76u
XRX2 XM X VEE rppd w=0.5u l=1.76u
XQ6 X C5 F VEE npn13g2 nx=1
XRA1 F FM VEE rppd w=0.5u l=2.865u
XRA2 FM VBIAS VEE rppd w=0.5u l=2.865u
XRB1 VBIAS BM VEE rppd w=0.5u l=4.865u
XRB2 BM VEE VEE rppd w=0.5u l=4.865u
.ends osv_bias_1
