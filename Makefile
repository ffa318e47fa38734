# iguardmatch build and test

PYTHON ?= python3
# ngspice workers of the parallel targets
JOBS ?= $(shell nproc)
DESIGNS := designs/primitives.toml
CONFIGS := signoff/primitives.toml signoff/comparator.toml

.PHONY: all devicedata crosscheck comparatorchecks startpoint layout netlists comparator floorplan floorplan-picture size benches geomtest unit signoff test pending sidebyside clean

all: devicedata layout comparator floorplan benches

# Sweep the kit's 1.2 V devices at every corner into operating-point tables
devicedata:
	$(PYTHON) -m iguardmatch.sizing.devicedata --out build/devicedata --jobs $(JOBS)

# Compare each sizing prediction with ngspice at one point; make test runs the same in its unit tests
crosscheck: devicedata
	$(PYTHON) -m iguardmatch.sizing.kit
	$(PYTHON) -m iguardmatch.sizing.crosscheck --tables build/devicedata --out build/crosscheck

# The comparator's predictions against ngspice: kickback, offset split, recovery, delay, energy
comparatorchecks: devicedata
	$(PYTHON) -m iguardmatch.sizing.kickback --tables build/devicedata --out build/crosscheck/kickback --jobs $(JOBS)
	$(PYTHON) -m iguardmatch.sizing.offset_split --check --out build/crosscheck/offset_split --jobs $(JOBS)
	$(PYTHON) -m iguardmatch.sizing.dynamics --tables build/devicedata --out build/crosscheck/dynamics
	$(PYTHON) -m iguardmatch.sizing.energy --tables build/devicedata --out build/crosscheck/energy

# Figures of the sizing search's starting point for both input stages; not part of test
startpoint:
	$(PYTHON) -m iguardmatch.sizing.startpoint --out build/startpoint --jobs $(JOBS)

# Write every netlist and layout from source
layout:
	$(PYTHON) -m iguardmatch build --designs $(DESIGNS)

netlists:
	$(PYTHON) -m iguardmatch build --designs $(DESIGNS) --netlists-only

# Write the comparator's schematic netlist
comparator:
	$(PYTHON) -m iguardmatch.comparator --design designs/comparator.toml --out build/netlist

# Draw the comparator's rows as the floorplan cell and measure its box against the area
# budget; fails where a dense drawing has no signed-off point
floorplan:
	$(PYTHON) -m iguardmatch.sizing.area --design designs/comparator.toml \
	  --points $(DESIGNS) --signoff signoff/primitives.toml --build build

# Search for a comparator point, confirm the best candidates on the schematic, write
# doc/search.csv and the chosen sizes into designs/comparator.toml; not part of test
size: devicedata
	$(PYTHON) -m iguardmatch.sizing.search --design designs/comparator.toml \
	  --tables build/devicedata --out build/search --jobs $(JOBS) --table doc/search.csv --write

# Render doc/floorplan.png from the floorplan's GDS; not part of test
floorplan-picture: floorplan
	$(PYTHON) scripts/floorplan_picture.py --gds build/gds/igm_comparator_floorplan.gds \
	  --png doc/floorplan.png

# Write the testbench decks
benches:
	$(PYTHON) -m iguardmatch.benches

# Check the drawn geometry of every cell
geomtest:
	$(PYTHON) -m iguardmatch.geomtest --designs $(DESIGNS) --gds-dir build/gds

unit:
	$(PYTHON) -m pytest -q tests

# Run the sign-off of every configuration; only SIGNOFF PASS is signed off
signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# The test command: each stage prints its wall time and the CPU time of its processes. The
# shell's own times builtin gives the CPU time, and it must run outside a subshell.
test:
	@set -e; used=0; record=$$(mktemp); \
	for stage in devicedata layout comparator floorplan benches unit geomtest signoff pending; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory PYTHON="$(PYTHON)" $$stage; \
	  times > $$record; \
	  total=$$(awk 'NR == 2 {split($$1, u, "m"); split($$2, s, "m"); printf "%d", u[1] * 60 + u[2] + s[1] * 60 + s[2]}' $$record); \
	  echo "== stage $$stage: $$(( $$(date +%s) - start )) s, $$(( total - used )) s CPU"; \
	  used=$$total; \
	done; rm -f $$record

# Draw one device with the finger array and with the kit's generator; not part of test
sidebyside:
	$(PYTHON) scripts/side_by_side.py

clean:
	rm -rf build
