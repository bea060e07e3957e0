* osv_buf_1: CML buffer, one switching pair on a unit tail with R_D
.subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS
* switching pair
XQA Y_N A E VEE npn13g2 nx=1
XQB Y A_N E VEE npn13g2 nx=1
* loads, three rsil segments each
XRY1 Y Y1 VEE rsil w=0.5u l=4.76u
XRY2 Y1 Y2 VEE rsil w=0.5u l=4.76u
XRY3 Y2 VCC VEE rsil w=0.5u l=4.76u
XRYN1 Y_N YN1 VEE rsil w=0.5u l=4.76u
XRYN2 YN1 YN2 VEE rsil w=0.5u l=4.76u
XRYN3 YN2 VCC VEE rsil w=0.5u l=4.76u
* drain resistor R_D and unit tail
XRD E D VEE rppd w=1u l=2.2u
XMT D VBIAS S VEE sg13_lv_nmos w=40u l=0.5u ng=10
XRE S VEE VEE rppd w=2u l=0.5u
.ends osv_buf_1
