PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/osvena.toml

.PHONY: all gds views rules-doc test pytest signoff pending clean

all: gds

# GDS and LEF of every cell, into build/
gds:
	$(PYTHON) -m osvena.build

# refresh the committed LEF views from the last build
views: gds
	cp build/lef/*.lef lef/

# every stage runs and prints its time; the pending list is printed whatever failed
test:
	@status=0; \
	$(PYTHON) tools/stage.py build $(MAKE) --no-print-directory gds || status=1; \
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
