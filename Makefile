PYTHON ?= python3
SIKTAFOLD = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m siktafold
CELL ?= fc_ota

SWEEP ?= full

.PHONY: size netlist layout fingers characterise test signoff check pending clean

size: netlist layout fingers

netlist:
	$(SIKTAFOLD) netlist $(CELL)

layout:
	$(SIKTAFOLD) layout $(CELL)

# The layout's fingers against the sizes; LVS merges fingers and can't see a regrouping
fingers: layout
	$(SIKTAFOLD) fingers $(CELL)

characterise:
	$(SIKTAFOLD) characterise --sweep $(SWEEP)

test:
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m pytest -q tests

signoff: size
	signoff run signoff/$(CELL).toml

# CI takes the reduced sweep by point count; `make characterise` runs the full one
check: test
	$(MAKE) characterise SWEEP=reduced PYTHON=$(PYTHON)
	$(MAKE) signoff PYTHON=$(PYTHON)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
