rsil load at the typical corner
.lib cornerRES.lib res_typ
.temp 25
.include rsil_ratio.inc
