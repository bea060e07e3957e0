PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/osvena.toml

.PHONY: all gds extract lib views datasheets check-datasheets rules-doc test pytest signoff pending clean

all: gds

# GDS and LEF of every cell, into build/
gds:
	$(PYTHON) -m osvena.build

# extracted netlists of the cells with a bench or timing, for characterisation
extract: gds
	$(SIGNOFF) extract $(CONFIG) osv_buf_1
	$(SIGNOFF) extract $(CONFIG) osv_bias_1

# Liberty of every corner from the extracted netlists, and the Verilog delays taken from the typical one
lib: extract
	$(PYTHON) -m char.characterise
	$(PYTHON) -m char.verilog build/lib/osvena_typ.lib --out build/verilog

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
