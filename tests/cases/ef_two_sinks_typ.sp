two constant sinks across a 100 ohm termination, typical corner
.lib cornerHBT.lib hbt_typ
.temp 25
.param vdd=2.5
.include ef_two_sinks.inc
