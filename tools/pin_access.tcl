# One cell on a two-row osv_cml floorplan, only the pin under test on a net, so that pin_access counts its points.
foreach name {TECH_LEF SITE_LEF CELL_LEF CELL PIN ORIENTS} {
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

# PLACEMENTS: R0 and MY on the R0 row, MX and R180 on the MX row
set row_orients {R0 R0 MY R0 MX MX R180 MX}
set inst [[ord::get_db_block] findInst u]
set_routing_layers -signal Metal2-Metal5
foreach orient $::env(ORIENTS) {
  if {![dict exists $row_orients $orient]} {
    puts "ERROR: orientation $orient is not one of [dict keys $row_orients]"
    exit 1
  }
  set row ""
  foreach candidate [[ord::get_db_block] getRows] {
    if {[$candidate getOrient] eq [dict get $row_orients $orient]} {
      set row $candidate
      break
    }
  }
  if {$row eq ""} {
    puts "ERROR: the floorplan has no [dict get $row_orients $orient] row"
    exit 1
  }

  # setLocation puts the lower left of the flipped box, not the origin, at the point given
  set x [expr {[lindex [$row getOrigin] 0] + $margin}]
  set y [lindex [$row getOrigin] 1]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus PLACED
  set box [$inst getBBox]
  if {[$box xMin] != $x || [$box yMin] != $y || [$box xMax] != $x + [$master getWidth] \
      || [$box yMax] != $y + [$master getHeight]} {
    puts "ERROR: u in $orient covers [$box xMin] [$box yMin] [$box xMax] [$box yMax], not its place in the row"
    exit 1
  }
  puts "PLACED [$inst getName] [$inst getOrient]"

  # each call counts afresh, so one run serves every orientation of the pin
  pin_access -verbose 1
}
