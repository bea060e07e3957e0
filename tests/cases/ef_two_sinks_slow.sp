two constant sinks across a 100 ohm termination, slow corner
.lib cornerHBT.lib hbt_wcs
.temp 125
.param vdd=2.375
.include ef_two_sinks.inc
