PYTHON_BASE ?= python3
VENV = .venv
PYTHON ?= $(VENV)/bin/python
SIKTAFOLD = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m siktafold
CELL ?= fc_ota

SWEEP ?= full

.PHONY: handover configure decks datasheet datasheet-figures margins size netlist layout layout-figure fingers antenna parasitics parasitic-fit parasitic-check currents conditions characterise plan decode ga-smoke test decoder-test signoff check pending clean veriloga veriloga-check symbol lef

# The committed sizes are the best of runs/ga/$(CELL).json decoded around the current plan,
# whose bias references were resized after that run, with the NMOS cascode and booster load
# vectors set for the hot low-supply crossings (doc/crossings_fc_ota.rst); decode rebuilds
# them for the rebuilt check, and the netlist and layout are drawn from the committed copy
DECODE_SET = $(if $(filter fc_ota,$(CELL)),--set ncascode=010101 --set booster_load=000000)
size: decode netlist layout fingers

# The project's own Python, made with PYTHON_BASE on first use and brought up to date when the
# requirements or the package's metadata change. The marker is written last, so that a failed
# install is tried again.
$(VENV)/ok: requirements.txt requirements.lock pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt -c requirements.lock
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-deps -e .
	touch $@

netlist: $(VENV)/ok
	$(SIKTAFOLD) netlist $(CELL)

layout: $(VENV)/ok
	$(SIKTAFOLD) layout $(CELL)

# The picture of the built layout in doc/layout_$(CELL).rst
layout-figure: layout $(VENV)/ok
	$(SIKTAFOLD) plot-layout $(CELL) --out doc/figures/layout/$(CELL).png

# The layout's fingers against the sizes; LVS merges fingers and can't see a regrouping
fingers: layout $(VENV)/ok
	$(SIKTAFOLD) fingers $(CELL)

# signoff run does not judge antenna rules, so the kit's own deck runs here
antenna: layout $(VENV)/ok
	$(SIKTAFOLD) antenna $(CELL)

# The xschem symbol takes the committed schematic's ports, and the LEF the built layout's
# labelled pins and metal, never the sizes or the schematic
symbol: $(VENV)/ok
	$(SIKTAFOLD) symbol $(CELL)

lef: layout $(VENV)/ok
	$(SIKTAFOLD) lef $(CELL)

# Each device's largest drain current over the five corners at 125 C, for the layout's wires
currents: $(VENV)/ok
	$(SIKTAFOLD) currents $(CELL)

# The specification's bench conditions as parameters, which signoff includes in every run
conditions: $(VENV)/ok
	$(SIKTAFOLD) conditions $(CELL)

# The Verilog-A model fitted to the sign-off values at tt; signoff run compares views/$(CELL).va
# with this rebuild
veriloga: $(VENV)/ok
	$(SIKTAFOLD) veriloga $(CELL)

# The committed model compiled with openvaf and run on the ac, tran and op benches at tt
veriloga-check: $(VENV)/ok
	$(SIKTAFOLD) veriloga $(CELL) --check

# Margins for extraction, mismatch and the plan's estimator, measured on the committed fc_ota;
# signoff run compares designs/margins.toml with this rebuild
margins: characterise $(VENV)/ok
	$(SIKTAFOLD) margins fc_ota --out build/margins.toml

characterise: $(VENV)/ok
	$(SIKTAFOLD) characterise --sweep $(SWEEP)

# Failed checks of the plan stay open only while signoff/pending lists them
plan: characterise $(VENV)/ok
	$(SIKTAFOLD) plan $(CELL) --pending signoff/pending

decode: plan $(VENV)/ok
	$(SIKTAFOLD) decode $(CELL) --run $(CELL) --replan $(DECODE_SET)

# A smoke run of the genetic algorithm at tt, 8 individuals over 2 generations; not a design
ga-smoke: plan $(VENV)/ok
	rm -f runs/ga/$(CELL)_smoke.json
	$(SIKTAFOLD) optimise $(CELL) --name $(CELL)_smoke --population 8 --generations 2 --corners tt

test: $(VENV)/ok
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m pytest -q tests

# The datasheet from the committed summary of a signoff run. After a passing run,
# siktafold summary, make datasheet datasheet-figures and siktafold update bring it up to date.
datasheet: $(VENV)/ok
	$(SIKTAFOLD) datasheet $(CELL)

datasheet-figures: $(VENV)/ok
	$(SIKTAFOLD) datasheet $(CELL) --figures

# The decoder's own test on its fixed vectors, run alone by the decoder_sign_cases fault
decoder-test: $(VENV)/ok
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m pytest -q tests/test_09_ga.py -k decoder_fixed_vectors

# A block with a run of the genetic algorithm under its own name (fc_ota) rebuilds its sizes
# and views for sign-off. A block sized from its specification goes from its committed sizes.
ifneq ($(wildcard runs/ga/$(CELL).json),)
signoff: size antenna conditions margins symbol lef datasheet veriloga
	signoff run signoff/$(CELL).toml
	$(SIKTAFOLD) datasheet $(CELL) --check
else
signoff: handover
	signoff run signoff/$(CELL).toml
endif

# The hand-over of a block from designs/$(CELL)/sizes.toml. The schematic and the conditions
# are committed on the first run only, so that later runs judge them against their rebuilds.
handover: $(VENV)/ok
	$(SIKTAFOLD) netlist $(CELL)
	test -f cells/$(CELL).spice || cp build/cells/$(CELL).spice cells/$(CELL).spice
	$(SIKTAFOLD) currents $(CELL)
	$(SIKTAFOLD) layout $(CELL)
	$(SIKTAFOLD) fingers $(CELL)
	$(SIKTAFOLD) antenna $(CELL)
	$(SIKTAFOLD) conditions $(CELL)
	test -f benches/$(CELL)_conditions.sp || cp build/$(CELL)/conditions.sp benches/$(CELL)_conditions.sp
	$(SIKTAFOLD) configure $(CELL)
	$(SIKTAFOLD) decks $(CELL)

# The block's sign-off configuration from its topology's template; refuses one edited since
configure: $(VENV)/ok
	$(SIKTAFOLD) configure $(CELL)

# The decks of a block whose name is not fc_ota, with the block as the device under test
decks: $(VENV)/ok
	$(SIKTAFOLD) decks $(CELL)

# The plan and its tests read the full sweep, so CI runs it too. The light load case of
# tests/cases/sizing/ follows fc_ota as a second block.
check: characterise
	$(MAKE) test PYTHON=$(PYTHON)
	$(MAKE) ga-smoke PYTHON=$(PYTHON)
	$(MAKE) signoff PYTHON=$(PYTHON)
	$(MAKE) signoff PYTHON=$(PYTHON) CELL=light_load

# What wire resistance changes: the extracted block at tt, capacitance-only as signed off,
# then with parasitics = "rc". Its record is doc/runs/parasitics_$(CELL).txt. signoff sim exits 1
# when a row is missed, which the record notes, so only a run without figures fails here.
parasitics: layout
	{ echo "# made by make parasitics"; \
	  echo "## parasitics = c"; signoff sim signoff/$(CELL).toml ac tran op --corner tt --samples 0; \
	  echo "signoff sim exit status $$?"; \
	  echo "## parasitics = rc"; signoff sim signoff/$(CELL).toml ac tran op --corner tt --samples 0 -D parasitics=rc; \
	  echo "signoff sim exit status $$?"; \
	} > build/parasitics_$(CELL).txt 2>&1
	test "$$(grep -c "^ac tt: .*pm_deg" build/parasitics_$(CELL).txt)" -eq 2
	cp build/parasitics_$(CELL).txt doc/runs/parasitics_$(CELL).txt

# Each net's extracted capacitance against device width, over layouts of fixed chromosomes
# around the plan. build/gds/$(CELL).gds is put back afterwards.
parasitic-fit: plan $(VENV)/ok
	$(SIKTAFOLD) parasitics $(CELL)

# The fit's phase margin at ff against the extracted layout's. Its record is
# doc/runs/parasitic_check_$(CELL).toml, copied even when the check fails so that a miss is kept.
parasitic-check: $(VENV)/ok
	rm -f build/$(CELL)/parasitic_check.toml
	$(SIKTAFOLD) parasitic-check $(CELL) --corner ff; status=$$?; \
	  if [ -f build/$(CELL)/parasitic_check.toml ]; then \
	    cp build/$(CELL)/parasitic_check.toml doc/runs/parasitic_check_$(CELL).toml; fi; \
	  exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
