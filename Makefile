# ==============================================================================
# Makefile  shemon builds, testbenches, tests and sign-off
# ==============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/shemon.toml
SIM     := signoff sim $(CONFIG)
RESULTS := build/signoff/shemon.sim

.PHONY: all main test gmid layout layout-plot signoff results review review-d1 review-d10 clean

all: test main

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir numpy scipy matplotlib pytest gdstk

# ------------------------------------------------------------------------------
# Main job: the whole channel at typical, with its plots
# ------------------------------------------------------------------------------
main: $(PYTHON) layout
	$(SIM) channel --corner tt --samples 0
	$(SIM) sense_dc --corner tt --samples 0
	$(SIM) trip_step --corner tt --samples 0
	$(PYTHON) scripts/plots.py --sense $(RESULTS).sense_dc/spec/sense_dc/tt \
	    --step $(RESULTS).trip_step/spec/trip_step/tt --out plots

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

gmid: $(PYTHON)
	$(PYTHON) scripts/gmid.py --out build/gmid

layout: $(PYTHON)
	$(PYTHON) layout/sense_core.py --out build/layout/sense_core.gds

# picture of the drawn core for the README, drawn by KLayout's Python
layout-plot: layout
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/sense_core.py --png build/layout/sense_core.gds plots/sense_core_layout.png

signoff:
	signoff run $(CONFIG)

# README tables from the last sign-off run (RUN_SECONDS=N adds the times table)
RUN := build/signoff/shemon/spec
results: $(PYTHON)
	$(PYTHON) scripts/tables.py $(RUN)/values.csv --config $(CONFIG) \
	    --commit $$(git rev-parse --short HEAD) --command "signoff run $(CONFIG)" \
	    --table $(RUN)/table.md $(if $(RUN_SECONDS),--run-seconds $(RUN_SECONDS))

# ------------------------------------------------------------------------------
# Review runs, outside CI
# ------------------------------------------------------------------------------
review: review-d1 review-d10

# D1: the sense gain with every strap segment doubled, in a copy of the project
review-d1: layout
	rm -rf build/review/d1 && mkdir -p build/review/d1
	rsync -a --exclude build --exclude .git ./ build/review/d1/
	mkdir -p build/review/d1/build/layout
	cp build/layout/sense_core.gds build/review/d1/build/layout/
	$(PYTHON) scripts/double_straps.py build/review/d1/spice/switch_array.spice
	# signoff takes the nearest enclosing repository as the project
	cd build/review/d1 && git init -q && git add -A && \
	    git -c user.name=make -c user.email=make@localhost commit -qm "doubled straps"
	cd build/review/d1 && $(SIM) sense_dc --corner tt --samples 0 --out build/d1_tt
	cd build/review/d1 && $(SIM) sense_dc --corner ff_cold --samples 0 --out build/d1_ff_cold

# D10: the replica's four fingers against one main unit at equal bias
review-d10: $(PYTHON)
	$(PYTHON) scripts/unit.py benches/unit/replica_unit_tb.sp --corner tt
	$(PYTHON) scripts/unit.py benches/unit/replica_unit_tb.sp --corner ff_cold

clean:
	rm -rf build
