# Osvena

Osvena is a library of SiGe HBT current-mode logic (CML) cells for the IHP SG13G2 process. It serves a detector read-out team that builds a radiation-tolerant serial link. Python with klayout.db draws every cell from one table of the kit's rule values, with no PCells and no hand-drawn shapes. The cells are row cells on a site of our own (osv_cml, 0.48 by 15.12 um), so a block of them can be placed and routed like standard cells.

## Cells

| cell | function | state |
|---|---|---|
| osv_buf_1 | differential buffer, one switching pair on a unit tail | drawn, extracted, characterised (Liberty, datasheet); swing, headroom, delay and supply rows met, fmax not |
| osv_latch_1 | D-latch, transparent while CK is high, with two clock followers inside | drawn, extracted, characterised (Liberty, datasheet); swing, delay, supply, saturation (forward VBC) and largest-VCE and VDS rows met; fmax not |
| osv_div2_1 | divide-by-2: two osv_latch_1 in a loop, Q toggles at each rising CK, no reset | drawn, extracted, characterised (Liberty, datasheet), compared with a toggle flop of the kit's sg13g2_dfrbp_1; swing, delay, supply, saturation and largest-VCE and VDS rows met, and fmax and division at 20 GHz at typ; fmax and division at 20 GHz at slow not |
| osv_bias_1 | bandgap-held bias reference, drives VBIAS for a row segment | drawn, extracted; start-up, settling, tail current, supply, headroom and loop rows met |
| osv_fill_1, osv_fill_2, osv_fill_4 | fillers carrying the rails and VBIAS (the wider two with a substrate tie) | drawn |

Every cell and view that is not built yet is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | draws every cell into build/gds and writes its LEF into build/lef |
| `make test` | builds, characterises, routes the block, runs the tests (pytest) and the sign-off, and prints the pending list |
| `make balance` | extracts the buffer, the bias cell, the latch and the divider with `signoff extract`, and checks that the two sides of every differential pair of the latch and the divider carry wiring capacitance within 10% of each other |
| `make lib` | runs `make balance`, characterises the extracted cells into build/lib (one Liberty file per corner) and writes the Verilog delays into build/verilog |
| `make block` | places and routes the block flow/block/osv_block.v with OpenROAD, streams its GDS and runs the rail-current check on it |
| `make views` | copies the rebuilt LEF, Liberty and Verilog into lef/, lib/ and verilog/, the committed views |
| `make datasheets` | writes doc/datasheets from the last sign-off run's figures, on a tree equal to its commit |
| `make check-datasheets` | compares every parameter that a datasheet states with the CDL and the parameter table |
| `make rules-doc` | copies the last paired rule-table run's report into doc/rules.rst |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/osvena.toml` is signed off. `SIGNOFF OPEN` means that every check that failed stands in `signoff/pending`.

## Tools

The project needs these tools on the PATH. The CI machine comes with all of them but pytest and numpy:

- `signoff`, the sign-off command, which runs the kit's KLayout DRC deck, Magic and netgen for LVS and extraction, ngspice for the benches, OpenSTA and Yosys for the Liberty checks
- KLayout 0.30 and its Python module (klayout.db) for the generator
- ngspice 45, Magic, netgen, Icarus Verilog and Yosys
- OpenROAD, whose pin_access the pin-access test runs on every row cell
- the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`
- Python 3.11 with pytest and numpy

`.ci/run` installs pytest and numpy and calls `make test`.

## Layout of the repository

| folder | holds |
|---|---|
| rules | the kit's rule values (sg13g2_rules.csv), each row checked against the kit's DRC at its value and a grid step past it (osvena/rule_pairs.py), and the npn13G2 device table |
| osvena | the generator (layers, rules, template, devices, cells, LEF writer, build), the reader that holds the CDL to the parameter table, the datasheet writer and its check, and the ngspice helpers of the benches |
| cdl | schematics, written apart from the layout |
| lef, lib, verilog | committed views: LEF, Liberty of the typ and slow corners, and Verilog models (those of the buffer, the latch and the divider generated from Liberty) |
| char | the characteriser (ngspice runs on the extracted netlists), the Liberty writer and the Verilog delay generator |
| benches | sign-off benches: the decks of the buffer, the latch and the divider, the kit comparison's toggle flop, the bias cell's start-up and settling deck, its loop-gain script, and the unit HBT's fT script |
| signoff | sign-off configuration, the locked limits, the pending list |
| tests | pytest, with cases (among them the decks behind figures in doc/), fixtures and planted faults |
| doc | template, rule table, characterisation, design review, CI budget, each cell's notes (doc/notes) and datasheets (doc/datasheets) |
| flow/block | the routed block: its netlist, our OpenROAD script and the KLayout script that streams its GDS |
| tools | the stage timer of `make test`, the pin-access check (tools/pin_access.py), the rail-current check (tools/rail_current.py) and the differential-pair balance check (tools/pair_balance.py) |
