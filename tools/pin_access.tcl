# One cell on a two-row osv_cml floorplan, only the pin under test on a net, so that pin_access counts its points.
foreach name {TECH_LEF SITE_LEF CELL_LEF CELL PIN ROW} {
  if {![info exists ::env($name)]} {
    puts "ERROR: $name is not set"
    exit 1
  }
}
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(CELL_LEF)

set netlist [open top.v w]
puts $netlist "module top (); wire n; $::env(CELL) u (.$::env(PIN)(n)); endmodule"
close $netlist
read_verilog top.v
link_design top

# FLOORPLAN: ten sites of margin round the cell, two rows of opposite orientation
set master [[ord::get_db] findMaster $::env(CELL)]
set site [$master getSite]
set pitch [$site getWidth]
set height [$site getHeight]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set margin [expr {10 * $pitch}]
set core_width [expr {[$master getWidth] + 2 * $margin}]
set core [list [expr {$margin / double($units)}] [expr {$height / double($units)}] \
  [expr {($margin + $core_width) / double($units)}] [expr {3 * $height / double($units)}]]
set die [list 0 0 [expr {(2 * $margin + $core_width) / double($units)}] [expr {4 * $height / double($units)}]]
initialize_floorplan -die_area $die -core_area $core -site [$site getName]
make_tracks

set row [lindex [[ord::get_db_block] getRows] $::env(ROW)]
set origin [$row getOrigin]
set inst [[ord::get_db_block] findInst u]
$inst setOrient [$row getOrient]
$inst setLocation [expr {[lindex $origin 0] + $margin}] [lindex $origin 1]
$inst setPlacementStatus PLACED
puts "PLACED [$inst getName] [$inst getOrient]"

set_routing_layers -signal Metal2-Metal5
pin_access -verbose 1
