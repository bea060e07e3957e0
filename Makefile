PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/osvena.toml
TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
CELL_LEFS = $(filter-out build/lef/osvena_site.lef,$(wildcard build/lef/*.lef))

.PHONY: all gds extract balance lib block views datasheets check-datasheets rules-doc test pytest signoff pending clean

all: gds

# GDS and LEF of every cell, into build/
gds:
	$(PYTHON) -m osvena.build

# extracted netlists of the cells with a bench or timing, and of the fillers, for characterisation
extract: gds
	$(SIGNOFF) extract $(CONFIG) osv_buf_1
	$(SIGNOFF) extract $(CONFIG) osv_bias_1
	$(SIGNOFF) extract $(CONFIG) osv_latch_1
	$(SIGNOFF) extract $(CONFIG) osv_div2_1
	$(SIGNOFF) extract $(CONFIG) osv_fill_1 osv_fill_2 osv_fill_4

# the wiring capacitance of the two sides of each differential pair, from the extracted netlists
balance: extract
	$(PYTHON) tools/pair_balance.py build/extracted/osv_latch_1.spice \
	  --pair D D_N --pair CK CK_N --pair Q Q_N --pair cs cs_n
	$(PYTHON) tools/pair_balance.py build/extracted/osv_div2_1.spice \
	  --pair CK CK_N --pair Q Q_N --pair qm qm_n --pair xmaster_cs xmaster_cs_n --pair xslave_cs xslave_cs_n \
	  --pair xmaster_ea xmaster_eb --pair xslave_ea xslave_eb

# Liberty of every corner from the extracted netlists, and the Verilog delays taken from the typical one
lib: balance
	$(PYTHON) -m char.characterise
	$(PYTHON) -m char.verilog build/lib/osvena_typ.lib --out build/verilog

# the routed block of row cells, placed and routed by OpenROAD and streamed to GDS with the cells' own layouts
block: gds
	@test -f "$(TECH_LEF)" || { echo "the kit's technology LEF $(TECH_LEF) is missing"; exit 1; }
	rm -rf build/block && mkdir -p build/block
	cd build/block && TECH_LEF="$(TECH_LEF)" LEFS="$(abspath build/lef/osvena_site.lef $(CELL_LEFS))" \
	  LIBS="$(abspath lib/osvena_typ.lib)" VERILOG="$(abspath flow/block/osv_block.v)" \
	  openroad -exit -no_init $(abspath flow/block/block.tcl) > openroad.log 2>&1 \
	  || { tail -20 openroad.log; exit 1; }
	$(PYTHON) flow/block/stream.py build/block/osv_block.def --top osv_block --out build/block/osv_block.gds \
	  --lef "$(TECH_LEF)" $(foreach lef,build/lef/osvena_site.lef $(CELL_LEFS),--lef $(lef)) \
	  $(foreach gds,$(wildcard build/gds/osv_*.gds),--gds $(gds))
	$(PYTHON) tools/rail_current.py build/block/osv_block.def > build/block/rail_current.txt; \
	  status=$$?; tail -1 build/block/rail_current.txt; exit $$status

# refresh the committed views from the last build
views: lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# datasheets from the last sign-off run's figures, on a working tree equal to HEAD
datasheets:
	$(PYTHON) -m osvena.datasheet write

# every parameter that a datasheet states, against the CDL and the parameter table
check-datasheets:
	$(PYTHON) -m osvena.datasheet check

# every stage runs and prints its time; the pending list is printed whatever failed
test:
	@status=0; \
	$(PYTHON) tools/stage.py build $(MAKE) --no-print-directory gds || status=1; \
	$(PYTHON) tools/stage.py characterise $(MAKE) --no-print-directory lib || status=1; \
	$(PYTHON) tools/stage.py block $(MAKE) --no-print-directory block || status=1; \
	$(PYTHON) tools/stage.py pytest $(PYTHON) -m pytest -q tests || status=1; \
	$(PYTHON) tools/stage.py signoff $(SIGNOFF) run $(CONFIG) || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# refresh doc/rules.rst from the last paired rule-table run (pytest writes build/rules/rules.rst)
rules-doc:
	cp build/rules/rules.rst doc/rules.rst

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending (not met or not built yet):"
	@cat signoff/pending

clean:
	rm -rf build
