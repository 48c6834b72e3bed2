# HONE: second-order delta-sigma modulator on SKY130

VENV_PYTHON = .venv/bin/python
PYTHON ?= $(VENV_PYTHON)
HONE = $(PYTHON) -m hone
ENVIRONMENT = $(filter $(VENV_PYTHON),$(PYTHON))
DESIGN ?= designs/modulator.toml
FEEDFORWARD = designs/feedforward.toml
SIZES = designs/modulator/sizes.toml
SIGNOFF = signoff/modulator.toml
CELLS = dsm_ota dsm_ota2 dsm_integrator1 dsm_integrator2 dsm_comparator

.PHONY: all build loop devices size netlist layout extract merge check-loop check-guard-ring signoff pending test clean

# Build what exists and sign it off
all: build signoff

build: loop netlist layout merge

# Create the virtual environment on first use
$(VENV_PYTHON):
	python3 -m venv .venv
	$(VENV_PYTHON) -m pip install -q -e ".[test]"

# Solve, place the zeros and range-scale the loop, and the feed-forward loop of the second phase
loop: $(ENVIRONMENT)
	$(HONE) loop --design $(DESIGN) --out build/loop.json
	$(HONE) loop --design $(FEEDFORWARD) --out build/feedforward/loop.json

devices: $(ENVIRONMENT)
	$(HONE) devices --out build/devices

# Rewrite the committed sizes from the budgets
size: devices loop
	$(HONE) size --design $(DESIGN) --devices build/devices --out $(SIZES)

netlist: $(ENVIRONMENT)
	$(HONE) netlist --sizes $(SIZES) --out build/netlist

layout: netlist
	$(HONE) layout --sizes $(SIZES) --out build

# Extract from the layouts just drawn, with the merged key blanked so signoff doesn't return the old copy
extract: layout
	signoff extract $(SIGNOFF) $(CELLS) -D merged=

# Merge parallel fingers for the benches
merge: extract
	$(HONE) merge $(CELLS)

# Prove the NTF and STF of both Boser-Wooley solutions
check-loop: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q -rf tests/test_loop_topology.py

# Check the p+ ring around the OTA input pair, alone and inside the integrator
check-guard-ring: $(ENVIRONMENT)
	$(HONE) check guard-ring build/gds/dsm_ota.gds --cell dsm_ota
	$(HONE) check guard-ring build/gds/dsm_ota2.gds --cell dsm_ota2
	$(HONE) check guard-ring build/gds/dsm_integrator1.gds --cell dsm_integrator1 --pair SUMP SUMN
	$(HONE) check guard-ring build/gds/dsm_integrator2.gds --cell dsm_integrator2 --pair SUMP SUMN

signoff:
	signoff run $(SIGNOFF)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -e '^#' -e '^[[:space:]]*$$' signoff/pending

# Run the tests, build every netlist and layout, sign off and list what is open
test: devices build
	$(PYTHON) -m pytest -v --durations=15 tests
	@status=0; signoff run $(SIGNOFF) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
