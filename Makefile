# ==============================================================================
# Makefile  shemon builds, testbenches, tests and sign-off
# ==============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/shemon.toml
SIM     := signoff sim $(CONFIG)
RESULTS := build/signoff/shemon.sim

.PHONY: all main test gmid signoff review review-d1 review-d10 clean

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
main: $(PYTHON)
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

signoff:
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Review runs, outside CI
# ------------------------------------------------------------------------------
review: review-d1 review-d10

# D1: the sense gain with every strap segment doubled, in a copy of the project
review-d1:
	rm -rf build/review/d1 && mkdir -p build/review/d1
	rsync -a --exclude build --exclude .git ./ build/review/d1/
	$(PYTHON) scripts/double_straps.py build/review/d1/spice/switch_array.spice
	cd build/review/d1 && $(SIM) sense_dc --corner tt --samples 0 --out build/d1_tt
	cd build/review/d1 && $(SIM) sense_dc --corner ff_cold --samples 0 --out build/d1_ff_cold

# D10: the replica's four fingers against one main unit at equal bias
review-d10: $(PYTHON)
	$(PYTHON) scripts/unit.py benches/unit/replica_unit_tb.sp --corner tt
	$(PYTHON) scripts/unit.py benches/unit/replica_unit_tb.sp --corner ff_cold

clean:
	rm -rf build
