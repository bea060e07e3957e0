.subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS
* SWITCHING PAIR
* The left transistor takes A_N, so that Y lies left of Y_N.
XQL Y A_N E VEE npn13g2 nx=1
XQR Y_N A E VEE npn13g2 nx=1
* LOADS
XRY VCC Y VEE rppd w=3u l=3.08u
XRYN VCC Y_N VEE rppd w=3u l=3.08u
* DRAIN RESISTOR R_D
XRD1 D DM VEE rppd w=2.7u l=3.1u
XRD2 DM E VEE rppd w=2.7u l=3.1u
* UNIT TAIL AND R_E
XMT D VBIAS S VEE sg13_lv_nmos w=26.5u l=0.5u ng=10
XRE S VEE VEE rppd w=9.1u l=0.5u
.ends osv_buf_1
