Routed block
============

flow/block/osv_block.v fans one differential input out to four differential outputs through two levels of
buffers. The input buffer drives two buffers, and each of those drives two output cells, so no output carries more
than the two inputs that the buffer's load assumes. Three output cells are buffers, and the fourth is an osv_latch_1
that the block's own CK and CK_N open. An osv_div2_1 halves CK onto DIV and DIV_N. One osv_bias_1 feeds every tail through the VBIAS net. `make
block` places and routes it with our own OpenROAD script (flow/block/block.tcl), streams its GDS with the cells' own
layouts (flow/block/stream.py) and runs the rail-current check. Sign-off's routed check then runs the kit's DRC and
an LVS of the whole block.

Flow
----

=======================  =================================================================================
step                     what the script does
=======================  =================================================================================
floorplan                four osv_cml rows, 120 um long (the divider is 110.4 um), on a die of 140.16 by
                         90.72 um; the core starts a row height up and 10.08 um in, where the 0.42 and
                         0.48 um pitches meet
tracks                   `make_tracks` with no arguments, so every layer takes the technology LEF's own
                         pitch and offset (Metal2 and Metal4 at 0.48 um, Metal1, Metal3 and Metal5 at 0.42 um)
VBIAS column             a fixed osv_fill_2 at the left end of each row
pins                     signal pins on Metal2 and Metal3 around the die
placement                global and detailed placement, then fillers (osv_fill_4, osv_fill_2, osv_fill_1)
                         in every gap, so that every row's rails and VBIAS run unbroken
straps                   Metal5 over each row's rails, and TopMetal1 straps 1.8 um wide, VCC and VEE each
                         every 10 um, joined to Metal5 by TopVia1; the straps carry the block's VCC and VEE pins
VBIAS strap              Metal4 down the column, with a Via3 onto each row's VBIAS rail
routing                  global and detailed routing of the signal nets on Metal2 to Metal4
=======================  =================================================================================

VBIAS is joined along a row by abutment. The architecture left the joints between rows to the router, but the
detailed router stopped with DRT-0206 on VBIAS pins that abut one another, and again when the fillers' VBIAS pins
were left off the net. The net is therefore special, and the strap in the column joins the rows. osv_fill_2 holds
no rail stack, so the strap crosses the VCC and VEE rails without touching them. An osv_fill_4 there shorted VCC to
VEE through its stacks' Metal4, which LVS found.

The run of `make block` in `make test` at commit 21a1642 placed 68 fillers (the DEF's FILLER_ components) besides
the four column cells, routed 1453 um of wire with 95 vias and left no violation of the router's rules. Sign-off's
routed check in the same run found every row cell used as now drawn, no DRC violation in the kit's deck and 123
devices matched by LVS.

Rail current
------------

Each row boundary carries one rail, which the rows below and above share. A rail is a Metal1 strip 1.2 um wide and
a Metal5 strip 2.4 um wide, joined by the via stacks of every cell. The TopMetal1 straps of its net cut it into
segments. tools/rail_current.py reads the block's DEF and checks that no segment carries more current than either
metal is rated for.

* The net of a rail follows from the orientations of the two rows beside it. Two rows that put different nets on
  one boundary are an error.
* Each cell draws the larger of the typical and slow supply currents that its datasheet states, spread over the
  segments it overlaps by the overlapped length. Fillers draw nothing. A cell with no datasheet fails the check.
* A segment between two straps is charged with all of its current, as if it all left by one end. This overstates it
  by up to a factor of two. An end piece beyond the last strap carries every cell beyond that strap.
* The current divides between the two metals by width over sheet resistance. Each metal is judged at the end of the
  sheet resistances' spread that gives it its largest share.

Sheet resistances are those of the SG13G2 Process Specification's table of metal sheet resistances. The ratings are
half the values of its section 2.15 Maximum Current Densities (11 years at 105 C), to allow for 125 C.

======  ======  ====================================  ===========  ===============
metal   width   sheet resistance min/typ/max (mOhm)   worst share  rating at 125 C
======  ======  ====================================  ===========  ===============
Metal1  1.2 um  85 / 110 / 135                        37.7%        0.6 mA
Metal5  2.4 um  73 / 88 / 103                         78.7%        2.4 mA
======  ======  ====================================  ===========  ===============

A joined rail reaches Metal1's rating at 1.59 mA, long before Metal5 reaches its own. At typical sheet resistances
Metal1 takes 28.6%. In the same run of `make block` the most loaded segments carried 0.786 mA, 0.296 mA of it in
Metal1, and none of the 65 segments was over its rating.

The check fails on any input that it cannot use: a missing or unreadable DEF, LEF or datasheet row, a cell with no
datasheet, a block with no TopMetal1 strap, or a rail with no strap. tests/test_rail_current.py holds it to cases
just inside and just past Metal1's and Metal5's ratings, two rows of unequal current in both orders, a cell wide
enough to span straps, end pieces, and each kind of bad input.
