rsil load at the slow corner
.lib cornerRES.lib res_wcs
.temp 125
.include rsil_ratio.inc
