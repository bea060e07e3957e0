.subckt osv_latch_1 D D_N CK CK_N Q Q_N VCC VEE VBIAS
* CLOCK FOLLOWERS
XQFA VCC CK CS VEE npn13g2 nx=1
XQFB VCC CK_N CS_N VEE npn13g2 nx=1
XRFA1 CS FAM1 VEE rppd w=1u l=4.2u
XRFA2 FAM1 FAM2 VEE rppd w=1u l=4.2u
XRFA3 FAM2 FAM3 VEE rppd w=1u l=4.2u
XRFA4 FAM3 FAM4 VEE rppd w=1u l=4.2u
XRFA5 FAM4 VEE VEE rppd w=1u l=4.2u
XRFB1 CS_N FBM1 VEE rppd w=1u l=4.2u
XRFB2 FBM1 FBM2 VEE rppd w=1u l=4.2u
XRFB3 FBM2 FBM3 VEE rppd w=1u l=4.2u
XRFB4 FBM3 FBM4 VEE rppd w=1u l=4.2u
XRFB5 FBM4 VEE VEE rppd w=1u l=4.2u
* CLOCK PAIR
* The emitters join at the tail with no degeneration, so that a 300 mV clock steers the whole tail.
XQCA EA CS T VEE npn13g2 nx=1
XQCB EB CS_N T VEE npn13g2 nx=1
* DATA PAIR
XQDA Q_N D EA VEE npn13g2 nx=1
XQDB Q D_N EA VEE npn13g2 nx=1
* HOLD PAIR
XQHA Q_N Q EB VEE npn13g2 nx=1
XQHB Q Q_N EB VEE npn13g2 nx=1
* LOADS
XRQ VCC Q VEE rppd w=3u l=3.5u
XRQN VCC Q_N VEE rppd w=3u l=3.5u
* UNIT TAIL AND R_E
XMT T VBIAS S VEE sg13_lv_nmos w=26.5u l=0.5u ng=10
XRE S VEE VEE rppd w=9.1u l=0.5u
.ends osv_latch_1
