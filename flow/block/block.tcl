# Place and route osv_block on osv_cml rows; run from the output folder with the variables below set.
foreach name {TECH_LEF LEFS VERILOG} {
  if {![info exists ::env($name)]} {
    puts "ERROR: $name is not set"
    exit 1
  }
}

# The core starts a row height up, which keeps it on the Metal1 tracks (36 to a row), and 10.08 um in, where the
# 0.42 and 0.48 um pitches meet.
set margin 10.08
set rows 4
set core_width 120.0
set row_height 15.12
set strap_pitch 10.0
set strap_width 1.8
set vbias_centre 2.52   ;# the VBIAS rail's centre above a cell's bottom edge
set vbias_strap 0.5

read_lef $::env(TECH_LEF)
foreach lef $::env(LEFS) {
  read_lef $lef
}
foreach lib [expr {[info exists ::env(LIBS)] ? $::env(LIBS) : ""}] {
  read_liberty $lib
}
read_verilog $::env(VERILOG)
link_design osv_block

# FLOORPLAN
set core_top [expr {($rows + 1) * $row_height}]
initialize_floorplan -site osv_cml \
  -die_area [list 0 0 [expr {2 * $margin + $core_width}] [expr {$core_top + $row_height}]] \
  -core_area [list $margin $row_height [expr {$margin + $core_width}] $core_top]
make_tracks

# VBIAS COLUMN
# Abutment joins VBIAS along a row. A fixed filler at the left end of every row carries a Metal4 strap that joins
# the rows, because the detailed router could not reach VBIAS pins that abut one another (DRT-0206). osv_fill_2
# holds no rail stack, whose Metal4 the strap would short.
set block [ord::get_db_block]
set column [[ord::get_db] findMaster osv_fill_2]
set index 0
foreach row [$block getRows] {
  set inst [odb::dbInst_create $block $column "vbias_column_$index"]
  $inst setOrient [$row getOrient]
  $inst setLocation {*}[$row getOrigin]
  $inst setPlacementStatus FIRM
  incr index
}

add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
add_global_connection -net vbias -pin_pattern {^VBIAS$}
global_connect

place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2

# PLACEMENT
global_placement -density 0.8 -skip_io
detailed_placement
check_placement -verbose

# FILLERS, BEFORE ROUTING, SO THAT EVERY ROW'S RAILS AND VBIAS ARE CONTINUOUS
filler_placement {osv_fill_4 osv_fill_2 osv_fill_1}
global_connect
check_placement -verbose

# STRAPS: Metal5 over each row's rails, TopMetal1 straps of each net every 10 um, joined by TopVia1
set_voltage_domain -power VCC -ground VEE
define_pdn_grid -name block -pins TopMetal1
add_pdn_stripe -grid block -layer Metal5 -width 2.4 -followpins
add_pdn_stripe -grid block -layer TopMetal1 -width $strap_width -pitch $strap_pitch \
  -offset [expr {$strap_pitch / 4}] -spacing [expr {$strap_pitch / 2 - $strap_width}] -extend_to_core_ring
add_pdn_connect -grid block -layers {Metal5 TopMetal1}
pdngen

# VBIAS STRAP: Metal4 down the column, a Via3 onto each row's Metal3 rail
set tech [ord::get_db_tech]
set units [$tech getDbUnitsPerMicron]
set net [$block findNet vbias]
$net setSpecial
set wire [odb::dbSWire_create $net ROUTED]
set x [expr {round(($margin + [$column getWidth] / 2.0 / $units) * $units)}]
set half [expr {round($vbias_strap / 2 * $units)}]
set centres {}
foreach row [$block getRows] {
  set bottom [lindex [$row getOrigin] 1]
  if {[$row getOrient] eq "R0"} {
    lappend centres [expr {$bottom + round($vbias_centre * $units)}]
  } else {
    lappend centres [expr {$bottom + round(($row_height - $vbias_centre) * $units)}]
  }
}
set centres [lsort -integer $centres]
odb::dbSBox_create $wire [$tech findLayer Metal4] [expr {$x - $half}] [lindex $centres 0] \
  [expr {$x + $half}] [lindex $centres end] STRIPE
foreach y $centres {
  odb::dbSBox_create $wire [$tech findVia Via3_XY] $x $y STRIPE
}

# ROUTING
set_routing_layers -signal Metal2-Metal4
global_route -allow_congestion -verbose
detailed_route -output_drc route_drc.rpt -verbose 1

write_db osv_block.odb
write_def osv_block.def
write_verilog osv_block.v
