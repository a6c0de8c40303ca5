PYTHON ?= python3
SIKTAFOLD = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m siktafold
CELL ?= fc_ota

.PHONY: size netlist layout test signoff check pending clean

size: netlist layout

netlist:
	$(SIKTAFOLD) netlist $(CELL)

layout:
	$(SIKTAFOLD) layout $(CELL)

test:
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m pytest -q tests

signoff: size
	signoff run signoff/$(CELL).toml

check: test signoff

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
