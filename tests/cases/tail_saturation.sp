unit tail saturation margin against finger count
* Three tails of the unit finger (2.65 by 0.5 um) with 6, 8 and 10 fingers, each on its R_E as wide as its
* fingers, at the slow corner. Each gate is set for 1.2 mA at the buffer tail's settled VDS at the slow
* corner; the deck prints the share of that current left when VDS falls by 0.3 V.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.csparam vds_op=0.91
vd6 d6 0 0.91
vd8 d8 0 0.91
vd10 d10 0 0.91
vg g 0 0.6
xm6 d6 g s6 0 sg13_lv_nmos w=15.9u l=0.5u ng=6
xr6 s6 0 0 rppd w=5.3u l=0.5u
xm8 d8 g s8 0 sg13_lv_nmos w=21.2u l=0.5u ng=8
xr8 s8 0 0 rppd w=7.2u l=0.5u
xm10 d10 g s10 0 sg13_lv_nmos w=26.5u l=0.5u ng=10
xr10 s10 0 0 rppd w=9.1u l=0.5u
.control
let low_vds = vds_op - 0.3
set low_vds = $&low_vds
foreach fingers 6 8 10
  dc vg 0.4 1.0 0.0005
  meas dc gate when i(vd$fingers)=-1.2m
  set gate = $&gate
  alter vg dc=$gate
  op
  let full = i(vd$fingers)
  set full = $&full
  alter vd$fingers dc=$low_vds
  op
  let kept = i(vd$fingers) / $full * 100
  echo fingers = $fingers gate_v = $gate kept_pct = $&kept
  alter vd$fingers dc=$&vds_op
end
.endc
.end
